nlqsi core and bias mirror, pulse shape at a set q2 rest current, 1 ghz trigger
.include ../spice/tank_coupler.spice
.include package.spice

.param iq2=9m ripple=25m ripple_phase=-37 vdd_step=0 hold_on=0 rbuf=2 tper=1n
.param edge=20p

xpkg vcc_ext vdd_ext vddh_ext trig_ext vcc vdd vddh vss trig package

xcore cut hold vref_q1 vq3 vbias vout vcc vcc vdd vss nlqsi_core
xmir iref vref_q1 vq3 ib_rx ib_gen vddh vss bias_mirror
xtank vout vcc out vss tank_coupler
rload out vss 50

* supplies, ripple in series at vcc_ext
vvcc vcc_src 0 dc {vcc}
vripple vcc_ext vcc_src dc {ripple*sin(ripple_phase*3.14159265/180)} sin(0 {ripple} 100meg 0 0 {ripple_phase})
vvdd vdd_ext 0 dc {vdd+vdd_step}
vvddh vddh_ext 0 dc {vddh}
rtrig trig_ext 0 50

* trigger_rx stand-in: square at vdd and one kit inverter driving cut
vsquare square vss dc {vdd} pulse({vdd} 0 {tper/2-edge/2} {edge/0.8} {edge/0.8} {tper/2-edge/0.8} {tper})
xdrvp cut square vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 m=1
xdrvn cut square vss vss sg13_lv_nmos w=6u l=0.13u ng=1 m=1
vhold hold vss dc {hold_on*vdd}

* reference current and the loads of the mirror outputs
iiref vddh iref dc {iref}
xrxload rx_diode rx_diode vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
vmrx rx_diode ib_rx dc 0
xgenload gen_diode gen_diode vss vss sg13_hv_nmos w=10u l=1u ng=1 m=1
vmgen ib_gen gen_diode dc 0

* vbias buffer stand-in, a follower of the die vcc whose offset is servoed to
* the q2 current iq2 in the 20 ps before each cut, and at the operating point
bbuf vbias_drv 0 v = v(vcc) + v(control)
vmq2 vbias_drv vbias_out dc 0
rbuf vbias_out vbias {rbuf}
vwindow window 0 dc 0 pulse(0 1 {tper/2-70p} 1p 1p 20p {tper})
vstart start 0 dc 1 pwl(0 1 10p 0)
bservo 0 control i = (250*v(window) + v(start))*({iq2} - i(vmq2))
cservo control 0 1n
rservo control 0 1e12
* seed the operating point near its solution, because newton on the self-heating
* hbts can fail at ff_cold and then ngspice silently falls back to a transient one
.nodeset v(control)=0.9 v(vbias)={vcc+0.9} v(vout)={vcc} v(xcore.base_q1)=0.85

.control
set wr_singlescale
save v(out) v(vss) v(vout) v(vbias) v(vcc) v(cut) v(vdd) v(vref_q1) v(vq3)
save v(xcore.base_q1) v(xmir.ref_base) v(vcc_ext) v(vdd_ext) v(vddh_ext)
save i(vvcc) i(vvdd) i(vvddh) i(vmq2) i(vmrx) i(vmgen) l.xtank.l1#branch
tran 20p 4.45n
let tlast = 3.5n
let tend = 4.45n

* rest currents just before the last cut
let trest = tlast - 50p
meas tran iq2_a find i(vmq2) at=$&trest
meas tran il_a find l.xtank.l1#branch at=$&trest
let iq2_ma = iq2_a*1e3
let il_ma = -il_a*1e3
let iq1_ma = il_ma + iq2_ma
echo "iq2_ma = $&iq2_ma"
echo "il_ma = $&il_ma"
echo "iq1_ma = $&iq1_ma"
let il_now = -l.xtank.l1#branch
meas tran il_cut_a max il_now from=$&tlast to=$&tend
let il_cut_ma = il_cut_a*1e3
echo "il_cut_ma = $&il_cut_ma"

* mirror outputs
meas tran irx_a avg i(vmrx) from=3n to=4n
meas tran igen_a avg i(vmgen) from=3n to=4n
let ib_rx_ua = -irx_a*1e6
let ib_gen_ua = igen_a*1e6
echo "ib_rx_ua = $&ib_rx_ua"
echo "ib_gen_ua = $&ib_gen_ua"
let vref_q1_die = v(vref_q1) - v(vss)
let vq3_die = v(vq3) - v(vss)
meas tran vref_q1_avg avg vref_q1_die from=3n to=4n
meas tran vq3_avg avg vq3_die from=3n to=4n
echo "vref_q1_v = $&vref_q1_avg"
echo "vq3_v = $&vq3_avg"

* last pulse
let vo = v(out) - v(vss)
meas tran peak_v max vo from=$&tlast to=$&tend
meas tran tpeak max_at vo from=$&tlast to=$&tend
let half = peak_v/2
meas tran thalf_rise when vo=$&half rise=1 from=$&tlast to=$&tend
meas tran thalf_fall when vo=$&half fall=1 from=$&tpeak to=$&tend
let peak_mv = peak_v*1e3
let fwhm_ps = (thalf_fall - thalf_rise)*1e12
echo "peak_mv = $&peak_mv"
echo "fwhm_ps = $&fwhm_ps"

* ringing, from the zero crossing after the main lobe up to the next pulse
meas tran tlobe_end when vo=0 fall=1 from=$&thalf_fall to=$&tend
meas tran after_max max vo from=$&tlobe_end to=$&tend
meas tran after_min min vo from=$&tlobe_end to=$&tend
let ringing_v = abs(after_max)
if abs(after_min) > ringing_v
  let ringing_v = abs(after_min)
end
let ringing_pct = 100*ringing_v/peak_v
echo "ringing_pct = $&ringing_pct"

* delay from cut crossing vdd/2 to the output peak
let cut_mid = v(cut) - v(vdd)/2
meas tran tcut when cut_mid=0 rise=1 from=$&tlast to=$&tend
let cut_to_peak_ps = (tpeak - tcut)*1e12
echo "cut_to_peak_ps = $&cut_to_peak_ps"

* collector-emitter voltage of every npn13G2 over the whole run
let vce_q1 = v(vout) - v(vss)
let vce_q2 = v(vbias) - v(vout)
let vce_q3 = v(xcore.base_q1) - v(vss)
let vce_bleed = v(vcc) - v(vss)
let vce_ref = v(vref_q1) - v(vss)
let vce_diode_q3 = v(vq3) - v(vss)
let vce_replica_q3 = v(xmir.ref_base) - v(vss)
let vce_max_v = vecmax(vce_q1)
foreach device vce_q2 vce_q3 vce_bleed vce_ref vce_diode_q3 vce_replica_q3
  if vecmax($device) > vce_max_v
    let vce_max_v = vecmax($device)
  end
end
let vce_q1_max = vecmax(vce_q1)
echo "vce_max_v = $&vce_max_v"
echo "vce_q1_max_v = $&vce_q1_max"

* vcc at the die, half its peak-to-peak over the last period
let vcc_die = v(vcc) - v(vss)
meas tran vcc_hi max vcc_die from=3.45n to=4.45n
meas tran vcc_lo min vcc_die from=3.45n to=4.45n
let vcc_bounce_mv = (vcc_hi - vcc_lo)*1e3/2
echo "vcc_bounce_mv = $&vcc_bounce_mv"

* power of every supply over the last whole period, with the q2 current charged at vddh
let supply = -(v(vcc_ext)*i(vvcc) + v(vdd_ext)*i(vvdd) + v(vddh_ext)*i(vvddh)) + v(vddh_ext)*i(vmq2)
meas tran power_w avg supply from=3.45n to=4.45n
let power_mw = power_w*1e3
echo "power_mw = $&power_mw"
.endc
.end
