output noise of a lone 10k resistor
* onoise_spectrum must equal sqrt(4kTR) = 12.87 nV/sqrt(Hz) at 27 C
isrc 0 out dc 0 ac 1
r1 out 0 10k
.control
noise v(out) isrc dec 10 1 1k 1
set wr_singlescale
set wr_vecnames
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
print all > noise_devices.txt
.endc
.end
