* Block run 4: the calibration capacitor as SUM sees it. An ac run of the channel's dr_cal with
* SUM held at its rest and VCAL at VREFB's: with CAL high (S_sum closed) SUM takes Ccal through the
* switch, with CAL low only the open switch. The difference is the capacitor with its switch.
vsup vdd 0 {vdd}
vvrefb vrefb 0 $op_vrefb
vvcal vcal 0 $op_vrefb
vctl cal 0 {vdd}
vs sum 0 dc $op_sum ac 1
xcal sum vcal cal vrefb vdd 0 dr_cal

.control
set wr_vecnames
set wr_singlescale
ac dec 20 10k 1g
wrdata calon.txt i(vs)
alter @vctl[dc] = 0
ac dec 20 10k 1g
wrdata caloff.txt i(vs)
.endc
