bias loop placeholder
vs a 0 {vdd}
r1 a 0 1k
.control
op
echo "pm_deg = 0"
.endc
.end
