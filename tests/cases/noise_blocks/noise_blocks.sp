block outputs of the noise model from ideal parts, range 0
* the tap is a lone 10k resistor, 12.87 nV/sqrt(Hz)
* the buffer has a gain of exactly 2 and adds twice the density of a second 10k resistor, 25.75 nV/sqrt(Hz)
* so VREF carries 25.75 nV/sqrt(Hz) times sqrt(2), 36.41 nV/sqrt(Hz)

* tap block
itap 0 tap dc 0 ac 1
rtap tap 0 10k

* buffer block
vtap vtap 0 dc 0 ac 1
rbuffer noise 0 10k
egain vref sum vtap 0 2
enoise sum 0 noise 0 2

.control
noise v(tap) itap dec 10 0.1 100k
set wr_singlescale
set wr_vecnames
setplot noise1
wrdata tap_noise_range0.txt onoise_spectrum
noise v(vref) vtap dec 10 0.1 100k
setplot noise3
wrdata buffer_noise_range0.txt onoise_spectrum
ac dec 10 0.1 100k
let gain = mag(v(vref))
wrdata buffer_gain_range0.txt gain
.endc
.end
