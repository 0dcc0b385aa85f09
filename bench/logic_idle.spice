* the calibration logic at rest (reset, code 0, CAL low): its outputs are kit 1.8 V buffers on VCCD
vvccd vccd 0 {vccd}
.param code=0
.include calinputs.spice
xdcal 0 0 0 vccd vccd acal sky130_fd_sc_hd__buf_2
