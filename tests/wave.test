# ==========================================================================
# wave.test  Raw file reader and trapezoidal integration
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc near {value expected {relative 1e-9}} {
    return [expr {abs($value - $expected) <= $relative * abs($expected)}]
}

# ------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------

test wave-read-1 {names lowercased, time first, values in order} -body {
    set vectors [tardy::wave::read_raw [case_path wave_ok.raw]]
    list [expr {[dict keys $vectors] eq [list time v(y) {i(@m.xdut.x3.msky130_fd_pr__nfet_01v8[id])}]}] \
        [tardy::wave::scale $vectors] \
        [tardy::wave::vector $vectors {@m.xdut.x3.msky130_fd_pr__nfet_01v8[id]}] \
        [tardy::wave::vector $vectors Y]
} -result {1 {0.000000000000000e+00 1.000000000000000e-10 2.500000000000000e-10 5.000000000000000e-10} {-2.500000000000000e-05 6.000000000000000e-05 4.000000000000000e-05 1.000000000000000e-09} {1.800000000000000e+00 1.200000000000000e+00 3.000000000000000e-01 0.000000000000000e+00}}

# The last value of the last point is missing
test wave-read-2 {a file cut short fails naming the file} -body {
    tardy::wave::read_raw [case_path wave_short.raw]
} -returnCodes error -match glob -result {raw file */tests/cases/wave_short.raw is cut short: 3 of 4 points}

test wave-read-3 {a garbled number fails naming the file} -body {
    tardy::wave::read_raw [case_path wave_garbled.raw]
} -returnCodes error -match glob -result {raw file */tests/cases/wave_garbled.raw: garbled number '6.00000000000000e-0S' at point 1 of i(@m.*}

test wave-read-4 {a header without No. Points fails naming the file} -body {
    tardy::wave::read_raw [case_path wave_noheader.raw]
} -returnCodes error -match glob -result {raw file */tests/cases/wave_noheader.raw: header has no 'No. Points:' line}

test wave-read-5 {a missing file fails} -body {
    tardy::wave::read_raw [case_path wave_absent.raw]
} -returnCodes error -match glob -result {cannot read */wave_absent.raw}

test wave-read-6 {text with no header at all fails} -setup {
    set path [makeFile "0 1.0 2.0\n1 1.5 2.5\n" wave_bare.raw]
} -body {
    tardy::wave::read_raw $path
} -cleanup {
    removeFile wave_bare.raw
} -returnCodes error -match glob -result {raw file */wave_bare.raw has no Values: or Binary: line}

test wave-read-7 {a nan fails} -setup {
    set text [string map {4.000000000000000e-05 nan} [tardy::read_file [case_path wave_ok.raw]]]
    set path [makeFile $text wave_nan.raw]
} -body {
    tardy::wave::read_raw $path
} -cleanup {
    removeFile wave_nan.raw
} -returnCodes error -match glob -result {*garbled number 'nan' at point 2 of i(@m.*}

test wave-vector-1 {a vector that was not written fails} -body {
    tardy::wave::vector [tardy::wave::read_raw [case_path wave_ok.raw]] v(a)
} -returnCodes error -match glob -result {no vector v(a) among: time v(y) *}

# ------------------------------------------------------------------
# Trapezoid
# ------------------------------------------------------------------

# A triangle of height 1 on 0 to 2 s, sampled at its corner on uneven steps
test wave-trapezoid-1 {triangle over its whole span} -body {
    near [tardy::wave::trapezoid {0 0.3 1 1.7 2} {0 0.3 1 0.3 0} 0 2] 1.0
} -result 1

# 0.5 to 1.5 s cuts between points. Area 1 - 2 * (0.5 * 0.5 * 0.5) = 0.75
test wave-trapezoid-2 {triangle with a window cut between points} -body {
    near [tardy::wave::trapezoid {0 0.3 1 1.7 2} {0 0.3 1 0.3 0} 0.5 1.5] 0.75
} -result 1

# y = t^2 at 0, 0.5, 1.5, 2 s, window 0.25 to 1.75 s. Ends by linear
# interpolation are 0.125 and 3.125, so the rule gives
# 0.25 * (0.125 + 0.25) / 2 + 1.0 * (0.25 + 2.25) / 2 + 0.25 * (2.25 + 3.125) / 2
# = 0.046875 + 1.25 + 0.671875 = 1.96875
test wave-trapezoid-3 {sampled parabola, uneven steps, cut window} -body {
    near [tardy::wave::trapezoid {0 0.5 1.5 2} {0 0.25 2.25 4} 0.25 1.75] 1.96875
} -result 1

test wave-trapezoid-4 {window on the last point is allowed} -body {
    near [tardy::wave::trapezoid {0 1 2} {1 1 1} 1 2] 1.0
} -result 1

test wave-trapezoid-5 {window just past the last point fails} -body {
    tardy::wave::trapezoid {0 1 2} {1 1 1} 1 2.000001
} -returnCodes error -result {window 1 to 2.000001 is not inside the waveform, 0 to 2}

test wave-trapezoid-6 {window just before the first point fails} -body {
    tardy::wave::trapezoid {0 1 2} {1 1 1} -1e-12 1
} -returnCodes error -match glob -result {window -1e-12 to 1 is not inside the waveform*}

test wave-trapezoid-7 {a repeated time point adds nothing} -body {
    near [tardy::wave::trapezoid {0 1 1 2} {0 1 1 0} 0 2] 1.0
} -result 1

test wave-trapezoid-8 {falling time fails} -body {
    tardy::wave::trapezoid {0 1 0.5 2} {0 1 1 0} 0 2
} -returnCodes error -result {waveform time falls from 1 to 0.5 at point 2}

test wave-trapezoid-9 {unequal lists fail} -body {
    tardy::wave::trapezoid {0 1 2} {0 1} 0 2
} -returnCodes error -result {waveform holds 3 times but 2 values}

# Binary raw files: 24 points of an RC step written by ngspice with
# filetype=binary, one cut by a value, one with a nan planted in it
test wave-binary-1 {a binary raw file reads like its ASCII twin} -body {
    set vectors [tardy::wave::read_raw [case_path wave_binary.raw]]
    list [dict keys $vectors] [llength [dict get $vectors time]] [lindex [dict get $vectors v(a)] end] \
        [expr {abs([lindex [dict get $vectors v(b)] 1] - 8.997300809757074e-8) < 1e-20}]
} -result {{time v(a) v(b)} 24 0.0 1}

test wave-binary-2 {a binary raw file cut by one value fails with its name} -body {
    tardy::wave::read_raw [case_path wave_binary_short.raw]
} -returnCodes error -match glob -result {raw file */wave_binary_short.raw is cut short: 23 of 24 points}

test wave-binary-3 {a nan in a binary raw file fails with its place} -body {
    tardy::wave::read_raw [case_path wave_binary_nan.raw]
} -returnCodes error -match glob -result {raw file */wave_binary_nan.raw: garbled number 'NaN' at point 1 of v(a)}

cleanupTests
