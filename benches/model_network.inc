* PHASES
* RST low, as in integration.
vrst rstlevel 0 0
vrstb rstblevel 0 {vdd}
rrst rstlevel rst 1k
rrstb rstblevel rstb 1k

* DRIVES
* One end is driven at a time and the other is held at its level, with the current into
* DET read through vsense.
.param drive_out=1 drive_det=0
vout outlevel 0 dc 1.2 ac {drive_out}
rout outlevel outsense 50
vsenseout outsense out 0
vdet detlevel 0 dc 1.2 ac {drive_det}
rdet detlevel detsense 50
vsense detsense det 0

xnet det out rst rstb 0 ctia_network
