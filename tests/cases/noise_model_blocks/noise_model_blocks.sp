block outputs of the noise model from lone resistors, range 0
* each block's density is the thermal density of its resistor, sqrt(4kTR)
* with the transfers core 1, tap 0.5, slope 0.5, loads -3, amp 2, amp_current 0.5, curv 1/3 and buffer 1, the powers
* at VREF are 10k, 10k, 10k, 9k, 10k, 1k, 10k and 40k ohm worth, so the model carries sqrt(4kT 100k), 40.70 nV/sqrt(Hz)
* at 27 C
* the whole circuit stands in as 121k, 1.1 times the model's density

icore 0 core dc 0 ac 1
rcore core 0 10k
itap 0 tap dc 0 ac 1
rtap tap 0 40k
islope 0 slope dc 0 ac 1
rslope slope 0 40k
iloads 0 loads dc 0 ac 1
rloads loads 0 1k
iamp 0 amp dc 0 ac 1
ramp amp 0 2.5k
iamp_current 0 amp_current dc 0 ac 1
ramp_current amp_current 0 4k
icurv 0 curv dc 0 ac 1
rcurv curv 0 90k
ibuffer 0 buffer dc 0 ac 1
rbuffer buffer 0 40k
iwhole 0 whole dc 0 ac 1
rwhole whole 0 121k

.control
set wr_singlescale
set wr_vecnames
noise v(core) icore dec 10 0.1 100k
setplot noise1
wrdata noise_core.txt onoise_spectrum
noise v(tap) itap dec 10 0.1 100k
setplot noise3
wrdata noise_tap.txt onoise_spectrum
noise v(loads) iloads dec 10 0.1 100k
setplot noise5
wrdata noise_loads.txt onoise_spectrum
noise v(amp) iamp dec 10 0.1 100k
setplot noise7
wrdata noise_amp.txt onoise_spectrum
noise v(amp_current) iamp_current dec 10 0.1 100k
setplot noise9
wrdata noise_amp_current.txt onoise_spectrum
noise v(curv) icurv dec 10 0.1 100k
setplot noise11
wrdata noise_curv.txt onoise_spectrum
noise v(buffer) ibuffer dec 10 0.1 100k
setplot noise13
wrdata noise_buffer_range0.txt onoise_spectrum
noise v(slope) islope dec 10 0.1 100k
setplot noise15
wrdata noise_slope.txt onoise_spectrum
noise v(whole) iwhole dec 10 0.1 100k
setplot noise17
wrdata noise_whole_range0.txt onoise_spectrum
.endc
.end
