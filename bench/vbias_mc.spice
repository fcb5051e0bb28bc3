citep vbias - vcc - vbe(q2) at the design current, under mismatch, and its change with 10 mv in series with vtap
.include harness.spice

* design rest current of q2 at each select
.param iq2_sel0=10m iq2_sel1=8.2m iq2_sel2=6.5m iq2_sel3=5.3m
.param iq2_design={sel==0 ? iq2_sel0 : sel==1 ? iq2_sel1 : sel==2 ? iq2_sel2 : iq2_sel3}
.param sel=0 vtap_offset=0 offset_read=0
.csparam iforce_design={iq2_design}
.csparam offset_read={offset_read}

xdut trig en sel1 sel0 iref out vcc vdd vddh vss vtap_gen vtap_buf vbias_drv vbias citep_die

* an offset in series with vtap, and the link that carries the buffer's current into the core
* the buffer senses the core's vbias, so the link's 1 ohm drop does not move vbias
voffset vtap_buf vtap_gen dc {vtap_offset}
rlink vbias_drv vbias 1

* a starting guess at the typical rest point: without it, and without a shunt from every node to
* ground, the first newton step of some mismatch samples drives the npn13G2 thermal nodes to nan.
* the shunt is 100 mohm here, because with the options' 1 gohm q3's thermal node still goes to nan
* at ff_cold and sel 3; it leaks 30 na at most, against bias units of 20 ua
.option rshunt=1e8
.nodeset v(xdut.vout)=0.966 v(vbias)=1.855 v(vtap_gen)=1.855 v(xdut.xcore.base_q1)=1.353
+ v(xdut.xcore.tail)=0.415 v(xdut.vhi)=1.393 v(xdut.vmid)=1.099 v(xdut.itail)=0.368 v(xdut.vq3)=0.722

vvcc vcc_ext 0 dc {vcc}
vvdd vdd_ext 0 dc {vdd}
vvddh vddh_ext 0 dc {vddh}

* vbias - vcc is read at each setting of the offset, and vbe(q2) where the buffer's current equals
* the design current, in the same sample, from a sweep of the offset that starts at the setting
* and ends 5 mV past the estimated crossing. each analysis starts from a reset at the setting,
* because an operating point 30 mV away, or one that follows another analysis, fails at the cold
* corners. forcing the design current with the buffer opened left points that did not converge
* either.
.control
* the mismatch samples need the first setting only
if offset_read > 0
  set offsets = ( 0 10m )
else
  set offsets = ( 0 )
end
set margins = ( )
set tank_margins = ( )
foreach offset $offsets

  * two steps up from the setting give the current there and the local slope
  reset
  let probe_stop = $offset + 2.01m
  set probe_stop_value = $&probe_stop
  dc voffset $offset $probe_stop_value 1m
  let bias = v(vbias)[0] - v(vcc)[0]
  let tank = v(xdut.vout)[0] - v(vcc)[0]
  let iq2 = v(vbias_drv) - v(vbias)
  let shift = 1m*iq2[0]/(iq2[1] - iq2[0])*ln(iforce_design/iq2[0])
  set bias_value = $&bias
  set tank_value = $&tank
  if shift > 0
    let stop = $offset + shift + 5m
    let step = 0.5m
  else
    let stop = $offset + shift - 5m
    let step = -0.5m
  end
  set stop_value = $&stop
  set step_value = $&step

  reset
  dc voffset $offset $stop_value $step_value

  * vbe where the current crosses the design current, between the two points around it
  let vbe = v(vbias) - v(xdut.vout)
  let gap = v(vbias_drv) - v(vbias) - iforce_design
  let last = length(gap) - 1
  let k = 0
  while k < last
    if gap[k]*gap[k+1] <= 0
      break
    end
    let k = k + 1
  end
  if k < last
    let vbe_design = vbe[k] - gap[k]*(vbe[k+1] - vbe[k])/(gap[k+1] - gap[k])
    let margin = ($bias_value - vbe_design)*1e3
    let tank_margin = margin - $tank_value*1e3
    set margins = ( $margins $&margin )
    set tank_margins = ( $tank_margins $&tank_margin )
  else
    echo "vbias_mc: the sweep from $offset to $stop_value does not reach the design current"
  end
end

echo "margin_mv = $margins[1]"
if offset_read > 0
  let offset_read_mv = $margins[2] - $margins[1]
  echo "offset_read_mv = $&offset_read_mv"

  * the same read with vout in place of vcc. the offset raises q2's current and so vout, by the
  * coil's resistance, and the replica on vout carries vbias up with it.
  let tank_offset_read_mv = $tank_margins[2] - $tank_margins[1]
  echo "tank_offset_read_mv = $&tank_offset_read_mv"
end
.endc
.end
