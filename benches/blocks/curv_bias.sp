curv_bias block bench: sink current, supply current and ota loop margin
.include circuits/curv_bias.spice
.include circuits/curv_rz.spice

* supply and bias stand-in for the core mirror
vsup vsup 0 {vdd}
rsup vsup vdd 1
vidd vdd vdd_dut 0
xmp_bias vgp vgp vdd vdd sg13_hv_pmos w=100u l=20u
ibias vgp 0 8u
egpc vgpc 0 vol='v(vgp)-0.5'

* tap stand-in
vtap vtap_src 0 1.024
rtap vtap_src vtap 500k

* q3 stand-in
ve3 e3 0 0.45

* loop broken between r_z and the ota's sense input
xdut vdd_dut 0 vtap e3 vgp vgpc sense rz curv_bias
xrz rz 0 curv_rz
vtest sense rz dc 0 ac 0
itest 0 sense dc 0 ac 0
.nodeset v(sense)=1.024 v(rz)=1.024 v(xdut.vgn)=0.7

.control
save v(vtap) v(sense) v(rz) i(ve3) i(vidd) i(vtest)
op
let iz_ua = -i(ve3)*1e6
let idd_ua = i(vidd)*1e6
let total_ua = iz_ua + idd_ua
set iz_nominal = $&iz_ua
echo "iz_ua = $&iz_ua"
echo "idd_ua = $&idd_ua"
echo "total_ua = $&total_ua"

* sink output resistance over the e3 range
dc ve3 0.3 0.6 0.01
let iz = -i(ve3)*1e6
let iz_min_ua = vecmin(iz)
let iz_max_ua = vecmax(iz)
let iz_spread_pct = 100*(iz_max_ua - iz_min_ua)/$iz_nominal
echo "iz_min_ua = $&iz_min_ua"
echo "iz_max_ua = $&iz_max_ua"
echo "iz_spread_pct = $&iz_spread_pct"

* ota loop gain by double injection at the break
alter vtest ac = 1
ac dec 40 1 1g
set voltage_run = $curplot
alter vtest ac = 0
alter itest ac = 1
ac dec 40 1 1g
let tv = -{$voltage_run}.v(rz) / {$voltage_run}.v(sense)
let ti = i(vtest) / (1 - i(vtest))
let t = (tv * ti - 1) / (tv + ti + 2)
let t_db = db(t)
let t_deg = 180/pi*cph(t)
meas ac fc_hz when t_db=0 fall=1
meas ac t_deg_fc find t_deg at=fc_hz
let pm_deg = 180 + t_deg_fc
let t0_db = t_db[0]
echo "pm_deg = $&pm_deg"
echo "t0_db = $&t0_db"
.endc
.end
