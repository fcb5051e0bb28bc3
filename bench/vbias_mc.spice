citep vbias - vcc - vbe(q2) at the design current, under mismatch
.include harness.spice

* design rest current of q2 at each select
.param iq2_sel0=10m iq2_sel1=8m iq2_sel2=6m iq2_sel3=4.5m
.param iq2_design={sel==0 ? iq2_sel0 : sel==1 ? iq2_sel1 : sel==2 ? iq2_sel2 : iq2_sel3}
.param sel=0 vtap_offset=0
.csparam iforce_design={iq2_design}

xdut trig en sel1 sel0 iref out vcc vdd vddh vss vtap_gen vtap_buf vbias_drv vbias citep_die

* an offset in series with vtap, and the link that carries the buffer's current into the core
* the buffer senses the core's vbias, so the link's 1 ohm drop does not move vbias
voffset vtap_buf vtap_gen dc {vtap_offset}
rlink vbias_drv vbias 1

vvcc vcc_ext 0 dc {vcc}
vvdd vdd_ext 0 dc {vdd}
vvddh vddh_ext 0 dc {vddh}

* the offset is swept 40 mV either side of each setting. vbias - vcc is read at the setting,
* and vbe(q2) where the buffer's current equals the design current, in the same sample.
* forcing the design current with the buffer opened left points that did not converge.
.control
set offsets = ( 0 10m )
set margins = ( )
set tank_margins = ( )
foreach offset $offsets
  let low = $offset - 40m
  let high = $offset + 40.01m
  set low_value = $&low
  set high_value = $&high
  dc voffset $low_value $high_value 1m
  let bias = v(vbias) - v(vcc)
  let vbe = v(vbias) - v(xdut.vout)
  let iq2 = v(vbias_drv) - v(vbias)
  meas dc vbe_design find vbe when iq2=$&iforce_design
  let margin = (bias[40] - vbe_design)*1e3
  let tank_margin = margin - (v(xdut.vout)[40] - v(vcc)[40])*1e3
  set margins = ( $margins $&margin )
  set tank_margins = ( $tank_margins $&tank_margin )
end

echo "margin_mv = $margins[1]"
let offset_read_mv = $margins[2] - $margins[1]
echo "offset_read_mv = $&offset_read_mv"

* the same read with vout in place of vcc. the offset raises q2's current and so vout, by the
* coil's resistance, and the replica on vout carries vbias up with it.
let tank_offset_read_mv = $tank_margins[2] - $tank_margins[1]
echo "tank_offset_read_mv = $&tank_offset_read_mv"
.endc
.end
