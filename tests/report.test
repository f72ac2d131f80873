# ==========================================================================
# report.test  The report stage refuses a missing or stale sign-off report
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc published_library {folder} {
    return [tardy::write_file [file join $folder lib tt_plain tardy_lpflow_tt_plain.lib] "library (x) {\n}\n"]
}

test report-signoff-1 {no report.json fails} -setup {
    set folder [scratch_build report-1]
    published_library $folder
} -body {
    tardy::report::signoff_report
} -returnCodes error -match glob -result {report: */signoff/lpflow/report.json is missing*}

test report-signoff-2 {a report older than a published library fails} -setup {
    set folder [scratch_build report-2]
    set report [tardy::write_file [file join $folder signoff lpflow report.json] {{"verdict": "SIGNOFF OPEN", "checks": {}}}]
    set library [published_library $folder]
    file mtime $report [expr {[file mtime $library] - 1}]
} -body {
    tardy::report::signoff_report
} -returnCodes error -match glob -result {report: * is older than *tardy_lpflow_tt_plain.lib*}

test report-signoff-3 {a report one second newer than every library is read} -setup {
    set folder [scratch_build report-3]
    set library [published_library $folder]
    set report [tardy::write_file [file join $folder signoff lpflow report.json] {{"verdict": "SIGNOFF OPEN", "checks": {}}}]
    file mtime $report [expr {[file mtime $library] + 1}]
} -body {
    dict get [tardy::report::signoff_report] verdict
} -result {SIGNOFF OPEN}

test report-signoff-4 {a garbled report fails} -setup {
    set folder [scratch_build report-4]
    set library [published_library $folder]
    set report [tardy::write_file [file join $folder signoff lpflow report.json] "\{\"verdict\": \"SIGNOFF"]
    file mtime $report [expr {[file mtime $library] + 1}]
} -body {
    tardy::report::signoff_report
} -returnCodes error -match glob -result {report: cannot read *}

test report-signoff-5 {a report without checks fails} -setup {
    set folder [scratch_build report-5]
    set library [published_library $folder]
    set report [tardy::write_file [file join $folder signoff lpflow report.json] {{"verdict": "SIGNOFF PASS"}}]
    file mtime $report [expr {[file mtime $library] + 1}]
} -body {
    tardy::report::signoff_report
} -returnCodes error -match glob -result {report: * has no checks}

cleanupTests
