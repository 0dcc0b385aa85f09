* 50 ohm source resistance from node src into IN, and the charge meter: 1 V on qint is 1 pC into IN
rsrc src srcr 50
vsense srcr in 0
fq 0 qint vsense 1
cq qint 0 1p
rq qint 0 1g
