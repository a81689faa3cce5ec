ref_buffer dc: output, gain error and supply current on both ranges and three loads

.include circuits/ref_buffer.spice

* supply and core stand-in
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
viddq vdd vdd_dut 0
xmp_bias vgp vgp vdd vdd sg13_hv_pmos w=100u l=20u
ibias vgp 0 8u
bgpc vgpc 0 v=v(vgp)-0.5

* tap through its own impedance
vtap_src tap_src 0 1.024
rtap tap_src vtap 500k

* range pin, low is 1.024 V
erange range_src 0 vdd_src 0 0
rrange range_src range 1k

xdut vdd_dut 0 vtap vref vref range vgp vgpc ref_buffer

* load, positive iload is sourced by the buffer
cload vref 0 100p
iload vref 0 0

.control
set noaskquit
foreach range 0 1
  if $range = 0
    alter erange gain = 0
    let gain = 1
    set rname = g1
  else
    alter erange gain = 1
    let gain = 2
    set rname = g2
  end
  foreach load -0.5e-3 0 0.5e-3
    alter iload dc = $load
    set lname = none
    if $load < 0
      set lname = sink
    end
    if $load > 0
      set lname = source
    end
    op
    let vref_v = v(vref)
    let err_pct = (v(vref) / (gain * v(tap_src)) - 1) * 100
    let idd_ua = i(viddq) * 1e6
    echo vref_{$rname}_{$lname} = $&vref_v
    echo error_pct_{$rname}_{$lname} = $&err_pct
    echo idd_ua_{$rname}_{$lname} = $&idd_ua
    destroy all
  end
end
.endc

.end
