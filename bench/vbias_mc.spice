citep vbias - vcc - vbe(q2) at the design current, under mismatch
.include harness.spice

* design rest current of q2 at each select
.param iq2_sel0=9m iq2_sel1=7.6m iq2_sel2=6.3m iq2_sel3=5m
.param iq2_design={sel==0 ? iq2_sel0 : sel==1 ? iq2_sel1 : sel==2 ? iq2_sel2 : iq2_sel3}
.param sel=0 vtap_offset=0
.csparam iforce_design={iq2_design}

xdut trig en sel1 sel0 iref out vcc vdd vddh vss vtap_gen vtap_buf vbias_drv vbias citep_die

* starting guess for the operating point, which some mismatch samples and the cold corners need
.nodeset v(xdut.vout)={vcc} v(vbias)={vcc+0.85} v(xdut.xcore.base_q1)=0.9 v(xdut.vref_q1)=0.93

* bias links: an offset in series with vtap, and a link that the second point opens
* the buffer senses the core's vbias, so the link's 1 ohm drop does not move the first point
voffset vtap_buf vtap_gen dc {vtap_offset}
rlink vbias_drv vbias 1
iforce 0 vbias dc 0

vvcc vcc_ext 0 dc {vcc}
vvdd vdd_ext 0 dc {vdd}
vvddh vddh_ext 0 dc {vddh}

.control
set offsets = ( 0 10m )
set margins = ( )
foreach offset $offsets

  * whole circuit, enabled: vbias - vcc
  alterparam en_start=1
  alterparam en_level=1
  reset
  alter voffset dc = $offset
  op
  let bias = v(vbias) - v(vcc)
  set bias_value = $&bias

  * enable low, buffer opened, design current forced into the core's vbias pin
  alterparam en_start=0
  alterparam en_level=0
  reset
  alter voffset dc = $offset
  alter rlink 1g
  alter iforce dc = $&iforce_design
  op
  let margin = ($bias_value - (v(vbias) - v(xdut.vout)))*1e3
  set margins = ( $margins $&margin )
end

echo "margin_mv = $margins[1]"
let offset_read_mv = $margins[2] - $margins[1]
echo "offset_read_mv = $&offset_read_mv"
.endc
.end
