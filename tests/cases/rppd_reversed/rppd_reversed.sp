output noise of two kit resistors, one with its current from terminal 2 to terminal 1
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
vsrc in 0 dc 1 ac 1
xr_forward in out 0 rppd w=2u l=20u
xr_reversed 0 out 0 rppd w=2u l=20u
.control
noise v(out) vsrc dec 10 1 1k 1
set wr_singlescale
set wr_vecnames
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
print all > noise_devices.txt
.endc
.end
