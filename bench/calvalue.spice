* the register's value for the logic's SPI write: mask [15:8], width [7:6], code [5:0]
.param v0={floor(val/1)-2*floor(val/2)} v1={floor(val/2)-2*floor(val/4)} v2={floor(val/4)-2*floor(val/8)} v3={floor(val/8)-2*floor(val/16)} v4={floor(val/16)-2*floor(val/32)} v5={floor(val/32)-2*floor(val/64)} v6={floor(val/64)-2*floor(val/128)} v7={floor(val/128)-2*floor(val/256)}
.param v8={floor(val/256)-2*floor(val/512)} v9={floor(val/512)-2*floor(val/1024)} v10={floor(val/1024)-2*floor(val/2048)} v11={floor(val/2048)-2*floor(val/4096)} v12={floor(val/4096)-2*floor(val/8192)} v13={floor(val/8192)-2*floor(val/16384)} v14={floor(val/16384)-2*floor(val/32768)} v15={floor(val/32768)-2*floor(val/65536)}
vval0 val0 0 {v0*1.8}
vval1 val1 0 {v1*1.8}
vval2 val2 0 {v2*1.8}
vval3 val3 0 {v3*1.8}
vval4 val4 0 {v4*1.8}
vval5 val5 0 {v5*1.8}
vval6 val6 0 {v6*1.8}
vval7 val7 0 {v7*1.8}
vval8 val8 0 {v8*1.8}
vval9 val9 0 {v9*1.8}
vval10 val10 0 {v10*1.8}
vval11 val11 0 {v11*1.8}
vval12 val12 0 {v12*1.8}
vval13 val13 0 {v13*1.8}
vval14 val14 0 {v14*1.8}
vval15 val15 0 {v15*1.8}
aval [val15 val14 val13 val12 val11 val10 val9 val8 val7 val6 val5 val4 val3 val2 val1 val0]
+ [dv15 dv14 dv13 dv12 dv11 dv10 dv9 dv8 dv7 dv6 dv5 dv4 dv3 dv2 dv1 dv0] logicin
