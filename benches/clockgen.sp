clockgen probe
* SUPPLIES
Vdd vdd 0 {vdd}
R1 vdd 0 1k
* ANALYSIS
.control
set num_threads=1
op
let i = -i(Vdd)
echo "idd = $&i"
.endc
.end
