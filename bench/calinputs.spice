* the DAC's logic-side inputs held at the code {code}, each from a kit 1.8 V buffer on VCCD (as the
* logic's output stage drives them), its input at the level of the code's bit
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)}
vb0 bit0 0 {b0*vccd}
vb1 bit1 0 {b1*vccd}
vb2 bit2 0 {b2*vccd}
vb3 bit3 0 {b3*vccd}
vb4 bit4 0 {b4*vccd}
vb5 bit5 0 {b5*vccd}
xb0 bit0 0 0 vccd vccd a0 sky130_fd_sc_hd__buf_2
xb1 bit1 0 0 vccd vccd a1 sky130_fd_sc_hd__buf_2
xb2 bit2 0 0 vccd vccd a2 sky130_fd_sc_hd__buf_2
xb3 bit3 0 0 vccd vccd a3 sky130_fd_sc_hd__buf_2
xb4 bit4 0 0 vccd vccd a4 sky130_fd_sc_hd__buf_2
xb5 bit5 0 0 vccd vccd a5 sky130_fd_sc_hd__buf_2
