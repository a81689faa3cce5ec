piecewise-linear terminal voltages of a small cell, for the device stress measurement
* the devices of cell.spice sit on these nets; every largest voltage falls on a breakpoint
.subckt cell vdd
vd d 0 pwl(0 0 1u 3.0 2u 0.5 3u 0.5)
vg g 0 pwl(0 0 1u 1.0 2u 2.5 3u 2.5)
vb b 0 pwl(0 0 2u 0.9 3u 0.9)
ve e 0 dc 0.2
.ends cell
vdd vdd 0 pwl(0 0 1u 3.3 3u 3.3)
xdut vdd cell
.control
tran 10n 3u 0 10n
set wr_singlescale
set wr_vecnames
wrdata stress_nodes.txt v(vdd) v(xdut.d) v(xdut.g) v(xdut.b) v(xdut.e)
.endc
.end
