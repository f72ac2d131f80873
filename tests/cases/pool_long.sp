* pool long deck, a control loop that runs for minutes
V1 a 0 1
R1 a 0 1k
.control
let step = 0
while step < 1e9
let step = step + 1
end
echo tardy_done
.endc
.end
