# device sizes in um: npn13G2 {nx}, mos {W L ng [count]}, rppd {w l count}, cap_cmim {side count [length]}
set size {
    Q1A   {npn13G2 8}
    Q1B   {npn13G2 8}
    Q1DA  {npn13G2 8}
    Q1DB  {npn13G2 8}
    Q2A   {npn13G2 4}
    Q2B   {npn13G2 4}
    QR    {npn13G2 1}
    Q3A   {npn13G2 8}
    Q3B   {npn13G2 8}
    MT    {sg13_lv_nmos 200 1 2 29}
    MTD   {sg13_lv_nmos 200 1 2}
    MPA   {sg13_lv_pmos 20 0.13 2}
    MPA2  {sg13_lv_pmos 40 0.13 4}
    MNA   {sg13_lv_nmos 48 0.13 6}
    MNA2  {sg13_lv_nmos 96 0.13 12}
    MPB   {sg13_lv_pmos 96 0.13 12}
    MNB   {sg13_lv_nmos 12 0.13 2}
    MPC   {sg13_lv_pmos 48 0.13 4}
    MNC   {sg13_lv_nmos 12 0.13 2}
    MPE   {sg13_lv_pmos 6 0.13 1}
    MNE   {sg13_lv_nmos 8 0.13 1}
    MON   {sg13_hv_pmos 60 0.4 6}
    MOFF  {sg13_hv_nmos 4 0.45 1}
    MD1P  {sg13_lv_pmos 8 0.13 1}
    MD1N  {sg13_lv_nmos 4 0.13 1}
    MD2P  {sg13_lv_pmos 16 0.13 2}
    MD2N  {sg13_lv_nmos 8 0.13 1}
    MD3P  {sg13_lv_pmos 32 0.13 4}
    MD3N  {sg13_lv_nmos 16 0.13 2}
    MPN1  {sg13_lv_pmos 6 0.13 1}
    MPN1B {sg13_lv_pmos 24 0.13 2}
    MPN2  {sg13_lv_pmos 24 0.13 2}
    MNN1  {sg13_lv_nmos 16 0.13 2}
    MNN1B {sg13_lv_nmos 32 0.13 4}
    MNN2  {sg13_lv_nmos 1 0.13 1}
    MBI1P {sg13_lv_pmos 16 0.13 1}
    MBI1N {sg13_lv_nmos 8 0.13 1}
    MBI2P {sg13_lv_pmos 40 0.13 4}
    MBI2N {sg13_lv_nmos 20 0.13 2}
    RQ3   {rppd 0.5 0.58 1}
    RBANK {rppd 50 0.5 2}
    RDD   {rppd 18.5 0.5 1}
    RBD   {rppd 50 0.5 1}
    CON   {cap_cmim 14 1}
    CKICK {cap_cmim 17 1 11.5}
    CCOIL {cap_cmim 57 1}
    CREF  {cap_cmim 58 4}
    CMID  {cap_cmim 58 1}
    CQ3   {cap_cmim 58 2}
    CBANK {cap_cmim 58 30}
    CDD   {cap_cmim 58 3}
    CDDB  {cap_cmim 58 5}
    CBD   {cap_cmim 58 4}
    CBL   {cap_cmim 36.5 1}
}

# last driver columns: {pmos nmos gate pdrain psource ndrain nsource}
set driver {
    {MBI1P MBI1N cut      cut_inv  vdr    cut_inv  vss}
    {MBI2P MBI2N cut_inv  cut_buf  vdr    cut_buf  vss}
    {MD1P  MD1N  cut_buf  late1    vdr    late1    vss}
    {MD2P  MD2N  late1    late2    vdr    late2    vss}
    {MD3P  MD3N  late2    cut_late vdr    cut_late vss}
    {MPA   MNA   cut_buf  on       vdr    on       on_mid}
    {MPA2  MNA2  cut_late on       vdr    on_mid   vss}
    {MPN1  MNN1  cut_buf  ao_mid   vdr    switch_n sw_mid}
    {MPN1B MNN1B cut_late ao_mid   vdr    sw_mid   vss}
    {MPN2  MNN2  hold     switch_n ao_mid switch_n vss}
    {MPC   MNC   switch_n off      vdr    off      vss}
    {MPE   MNE   off      charge   vdr    charge   vss}
}

# cap field slots: {column row columns rows}; CDD and CDDB are the schematic's CDD
set cap_pitch 60.0
set field {
    CBANK {0 0 6 5}
    CMID  {0 5 1 1}
    CREF  {1 5 4 1}
    CQ3   {5 5 2 1}
    CBD   {0 6 4 1}
    CDD   {4 6 3 1}
    CDDB  {6 0 1 5}
}

# npn13G2 spacing, vout bus half length, tail sink columns
set npn_gap 0.0
set bus_half 6.0
set sink_columns 29

# group origins
set origin {
    hot    {200 330}
    sink   {186 330}
    switch {285}
    kick   {252 304}
    driver {222 255}
    field  {330 0}
    rbank  {290 120}
    rdd    {308 396}
    rbd    {295 410}
}

proc sz {name {i 1}} { return [lindex [dict get $::size $name] $i] }
proc org {group} { return [dict get $::origin $group] }

proc r2 {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [r2 $x1]um [r2 $y1]um [r2 $x2]um [r2 $y2]um
    paint $layer
}

# metal levels, vias and enclosures
set metal {m1 m2 m3 m4 m5 m6 m7}
set cut   {via1 via2 via3 via4 via5 via6}
set below {0.06 0.06 0.06 0.06 0.12 0.0}
set above {0.06 0.06 0.06 0.06 0.52 0.0}
set least {0.21 0.21 0.21 0.21 0.64 2.0}

# via stack from level a to b
proc stack {a b x1 y1 x2 y2} {
    if {$a > $b} { lassign [list $b $a] a b }
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    for {set k $a} {$k < $b} {incr k} {
        set i [expr {$k - 1}]
        set lo [lindex $::below $i]
        set hi [lindex $::above $i]
        set m [lindex $::least $i]
        set hx [expr {max($m, $x2 - $x1) / 2.0}]
        set hy [expr {max($m, $y2 - $y1) / 2.0}]
        set hxu [expr {$hx + $hi}]
        set hyu [expr {$hy + $hi}]
        if {$k == 5} {
            # TopMetal1 is at least 1.64 wide around a TopVia1
            set hxu [expr {max(0.82, $hxu)}]
            set hyu [expr {max(0.82, $hyu)}]
        }
        rect [lindex $::metal $k] [expr {$cx - $hxu}] [expr {$cy - $hyu}] [expr {$cx + $hxu}] [expr {$cy + $hyu}]
        rect [lindex $::metal $i] [expr {$cx - $hx - $lo}] [expr {$cy - $hy - $lo}] [expr {$cx + $hx + $lo}] [expr {$cy + $hy + $lo}]
        rect [lindex $::cut $i] [expr {$cx - $hx}] [expr {$cy - $hy}] [expr {$cx + $hx}] [expr {$cy + $hy}]
    }
}

# wire along a path
proc wire {level w args} {
    set layer [lindex $::metal [expr {$level - 1}]]
    set h [expr {$w / 2.0}]
    foreach {xa ya} [lrange $args 0 end-2] {xb yb} [lrange $args 2 end] {
        if {$xb eq ""} break
        rect $layer [expr {min($xa, $xb) - $h}] [expr {min($ya, $yb) - $h}] \
                    [expr {max($xa, $xb) + $h}] [expr {max($ya, $yb) + $h}]
    }
}

proc port_label {name level x y} {
    set layer [lindex $::metal [expr {$level - 1}]]
    box values [r2 $x]um [r2 $y]um [r2 $x]um [r2 $y]um
    label $name c $layer
}

# cell centred at (cx, cy)
proc place {cell cx cy} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    load $::top
    set w [expr {($x2 - $x1) / 2.0}]
    set h [expr {($y2 - $y1) / 2.0}]
    box values [r2 [expr {$cx - $w}]]um [r2 [expr {$cy - $h}]]um [r2 [expr {$cx - $w}]]um [r2 [expr {$cy - $h}]]um
    getcell $cell
}

proc shift {b dx dy} {
    lassign $b x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Cells are named by their parameters here, because gencell_makecell names them by a short hash
# that gives two different devices the same name.
proc generated {device args} {
    set name $device
    foreach {key value} $args { append name _$key[string map {. p - m} $value] }
    if {[lsearch [cellname list allcells] $name] < 0} {
        set parameters [magic::gencell_defaults $device sg13g2 [dict create {*}$args]]
        suspendall
        cellname create $name
        pushstack $name
        sg13g2::${device}_draw $parameters
        property library sg13g2
        property gencell $device
        property parameters $parameters
        popstack
        resumeall
    }
    return $name
}

# The npn13G2 comes from the kit's KLayout PCell, since Magic's own npn generator gives GDS that the
# kit's DRC deck refuses.
set npn_script {
import sys
kit = sys.argv[1] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]
import klayout.db as db
import sg13g2_pycell_lib
nx, name, out = int(sys.argv[2]), sys.argv[3], sys.argv[4]
layout = db.Layout()
pcell = layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
top = layout.create_cell(name)
top.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
top.flatten(True)
layout.write(out)
}

proc npn_cell {nx} {
    set name npn13G2_nx$nx
    if {[lsearch [cellname list allcells] $name] < 0} {
        set gds [file join $::out $name.gds]
        exec $::env(PYTHON_EXE) - $::env(PDK_ROOT) $nx $name $gds << $::npn_script
        gds readonly true
        gds read $gds
        gds readonly false
        load $::top
    }
    return $name
}

# npn13G2 with its first emitter at (ox, oy)
proc npn {nx ox oy} {
    set cell [npn_cell $nx]
    set e [expr {($nx - 1) * 1.85}]
    set local [dict create \
        c   [list -0.925 1.02 [expr {$e + 0.925}] 1.46] \
        b   [list -0.975 -1.26 [expr {$e + 0.975}] -1.02] \
        e   [list -0.925 -0.785 [expr {$e + 0.925}] 0.77] \
        box [list -3.35 -3.33 [expr {$e + 3.35}] 3.78]]
    set found {}
    dict for {key b} $local {
        dict set found $key [shift $b $ox $oy]
    }
    lassign [dict get $found box] x1 y1 x2 y2
    place $cell [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    return $found
}

# mos centred at (cx, cy), drain bus above for side 1
proc mos {kind W L ng cx cy side {pad 1}} {
    set wf [expr {$W / double($ng)}]
    set cell [generated $kind w $wf l $L nf $ng guard 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0]
    place $cell $cx $cy
    set pitch [expr {$L + 0.38}]
    set ys [expr {$wf / 2.0 - 0.07}]
    set yb [expr {$wf / 2.0 + 0.22}]
    set xs {}
    for {set i 0} {$i <= $ng} {incr i} { lappend xs [expr {$cx + ($i - $ng / 2.0) * $pitch}] }
    set x0 [lindex $xs 0]
    set xn [lindex $xs end]
    set dy1 [expr {$cy + $side * ($yb + 0.43)}]
    set dy2 [expr {$cy + $side * ($yb + 0.93)}]
    set sy1 [expr {$cy - $side * ($yb + 0.43)}]
    set sy2 [expr {$cy - $side * ($yb + 0.93)}]
    set i 0
    foreach x $xs {
        set sgn [expr {$i % 2 == 0 ? $side : -$side}]
        set to [expr {$i % 2 == 0 ? $dy2 : $sy2}]
        set end [expr {$cy + $sgn * ($ys - 0.05)}]
        set from [expr {$end - $sgn * min(2.0 * $ys - 0.1, 0.8)}]
        rect via1 [expr {$x - 0.13}] [expr {min($from, $end)}] [expr {$x + 0.13}] [expr {max($from, $end)}]
        set from [expr {$from - $sgn * 0.06}]
        rect m2 [expr {$x - 0.13}] [expr {min($from, $to)}] [expr {$x + 0.13}] [expr {max($from, $to)}]
        incr i
    }
    set d [list [expr {$x0 - 0.13}] [expr {min($dy1, $dy2)}] [expr {$xn + 0.13}] [expr {max($dy1, $dy2)}]]
    set s [list [expr {$x0 - 0.13}] [expr {min($sy1, $sy2)}] [expr {$xn + 0.13}] [expr {max($sy1, $sy2)}]]
    if {$ng % 2 == 1} {
        lset d 2 [expr {[lindex $xs end-1] + 0.13}]
        lset s 0 [expr {[lindex $xs 1] - 0.13}]
    } else {
        lset s 0 [expr {[lindex $xs 1] - 0.13}]
        lset s 2 [expr {[lindex $xs end-1] + 0.13}]
    }
    rect m2 {*}$d
    rect m2 {*}$s
    set gy [expr {$cy + $side * $yb}]
    set gx [expr {$ng == 1 ? ($x0 + $xn) / 2.0 : $x0}]
    set g {}
    if {$pad} {
        rect m1 [expr {$x0 - 1.4}] [expr {$gy - 0.08}] $gx [expr {$gy + 0.08}]
        rect m1 [expr {$x0 - 1.4}] [expr {$gy - 0.25}] [expr {$x0 - 0.55}] [expr {$gy + 0.25}]
        rect m2 [expr {$x0 - 1.4}] [expr {$gy - 0.25}] [expr {$x0 - 0.55}] [expr {$gy + 0.25}]
        rect via1 [expr {$x0 - 1.34}] [expr {$gy - 0.19}] [expr {$x0 - 0.61}] [expr {$gy + 0.19}]
        set g [list [expr {$x0 - 1.4}] [expr {$gy - 0.25}] [expr {$x0 - 0.55}] [expr {$gy + 0.25}]]
    }
    # far gate bar at least area
    set fy [expr {$cy - $side * $yb}]
    rect m1 [expr {$gx - 0.3}] [expr {$fy - 0.08}] [expr {$gx + 0.3}] [expr {$fy + 0.08}]
    set h [expr {$yb + 0.93}]
    return [dict create g $g d $d s $s gy $gy xs $xs \
                box [list [expr {$x0 - 1.4}] [expr {$cy - $h}] [expr {$xn + 0.6}] [expr {$cy + $h}]]]
}

# rppd centred at (cx, cy)
proc rppd {w l cx cy} {
    set cell [generated rppd w $w l $l bar 0 guard 0 vias 0]
    place $cell $cx $cy
    set hw [expr {max(0.23, $w / 2.0 - 0.02)}]
    set yc [expr {$l / 2.0 + 0.2}]
    set a [list [expr {$cx - $hw}] [expr {$cy + $yc}] [expr {$cx + $hw}] [expr {$cy + $yc + 0.6}]]
    set b [list [expr {$cx - $hw}] [expr {$cy - $yc - 0.6}] [expr {$cx + $hw}] [expr {$cy - $yc}]]
    foreach end [list $a $b] {
        rect m1 {*}$end
        rect m2 {*}$end
        lassign $end x1 y1 x2 y2
        rect via1 [expr {$x1 + 0.06}] [expr {$y1 + 0.12}] [expr {$x2 - 0.06}] [expr {$y2 - 0.12}]
    }
    return [dict create a $a b $b]
}

# The generator's 30 um limit on a cap_cmim side is lifted to the kit's 5625 um2 (MIM.g).
proc cmim {a cx cy {b ""}} {
    if {$b eq ""} { set b $a }
    set cell [generated cap_cmim w $a l $b wmax 75 lmax 75]
    place $cell $cx $cy
    set h [expr {$a / 2.0}]
    set v [expr {$b / 2.0}]
    return [dict create \
        top [list [expr {$cx - $h + 0.2}] [expr {$cy - $v + 0.2}] [expr {$cx + $h - 0.2}] [expr {$cy + $v - 0.2}]] \
        bottom [list [expr {$cx - $h - 0.6}] [expr {$cy - $v - 0.6}] [expr {$cx + $h + 0.6}] [expr {$cy + $v + 0.6}]]]
}

# substrate or well tie
proc tap {kind x1 y1 x2 y2} {
    switch $kind {
        p   { set diff psd; set cont psc }
        n   { set diff nsd; set cont nsc }
        hvp { set diff hvpsd; set cont hvpsc }
        hvn { set diff hvnsd; set cont hvnsc }
    }
    set e [expr {$kind eq "hvn" ? 0.7 : 0.4}]
    if {$kind in {n hvn}} { rect nwell [expr {$x1 - $e}] [expr {$y1 - $e}] [expr {$x2 + $e}] [expr {$y2 + $e}] }
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
    rect m2 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
    rect via1 [expr {$x1 + 0.1}] [expr {$y1 + 0.12}] [expr {$x2 - 0.1}] [expr {$y2 - 0.12}]
    return [list [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]]
}

# vertical substrate tie strip centred on x, from the vss bus at y1 up to y2: its foot lands on
# the bus through via1, and Metal1 runs its length over the contacts. 0.46 um wide: a 0.32 um
# contact area, which holds one column of 0.16 um cuts, inside the kit's 0.07 um Activ surround;
# in the sink's gaps that leaves 0.62 um of substrate to the fingers' Activ on each side
proc tie_strip {x y1 y2} {
    set x1 [expr {$x - 0.23}]
    set x2 [expr {$x + 0.23}]
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
    rect m2 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y1 + 1.0}]
    rect via1 [expr {$x1 + 0.1}] [expr {$y1 + 0.12}] [expr {$x2 - 0.1}] [expr {$y1 + 0.88}]
}

# TopMetal2 pad on a plate
proc tv2 {x y} {
    rect via6 [expr {$x - 1.5}] [expr {$y - 1.5}] [expr {$x + 1.5}] [expr {$y + 1.5}]
    rect m7 [expr {$x - 1.5}] [expr {$y - 1.5}] [expr {$x + 1.5}] [expr {$y + 1.5}]
    rect m6 [expr {$x - 1.5}] [expr {$y - 1.5}] [expr {$x + 1.5}] [expr {$y + 1.5}]
}

proc pin {net level b} { return [list $net [concat $level $b]] }

# n-th pin of a net
proc pinbox {pins net {n 0}} {
    set found {}
    foreach {name p} $pins { if {$name eq $net} { lappend found [lrange $p 1 end] } }
    if {$n >= [llength $found]} { error "no pin $n of $net" }
    return [lindex $found $n]
}

proc mid {b} {
    lassign $b x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Q1d, Q1 and Q2
proc group_hot {x y} {
    set gap $::npn_gap
    set ox $x
    foreach name {Q1DA Q1DB Q1A Q1B} {
        set q($name) [npn [sz $name] $ox $y]
        set ox [expr {[lindex [dict get $q($name) box] 2] + $gap + 3.35}]
    }
    set pins {}

    # collector buses
    foreach {net pair} {vcc_coil {Q1DA Q1DB} vout {Q1A Q1B}} {
        foreach name $pair {
            lassign [dict get $q($name) c] x1 y1 x2 y2
        }
        # The vout bus covers only the middle of the Q1 pair and the collector strips carry the
        # rest, because each um of bus adds about 0.12 fF to vout.
        set x1 [lindex [dict get $q([lindex $pair 0]) c] 0]
        set x2 [lindex [dict get $q([lindex $pair 1]) c] 2]
        set xm [expr {([lindex [dict get $q([lindex $pair 0]) c] 2] + [lindex [dict get $q([lindex $pair 1]) c] 0]) / 2.0}]
        if {$net eq "vout"} {
            set x1 [expr {max($x1, $xm - $::bus_half)}]
            set x2 [expr {min($x2, $xm + $::bus_half)}]
        }
        set bus($net) [list $x1 [expr {$y + 2.2}] $x2 [expr {$y + 2.7}]]
        foreach name $pair {
            lassign [dict get $q($name) c] cx1 cy1 cx2 cy2
            set nx [sz $name]
            for {set i 0} {$i <= $nx} {incr i} {
                set xp [expr {$cx1 + 0.3 + $i * ($cx2 - $cx1 - 0.6) / $nx}]
                if {$xp < $x1 + 0.3 || $xp > $x2 - 0.3} continue
                rect m1 [expr {$xp - 0.3}] $cy1 [expr {$xp + 0.3}] [expr {$y + 2.7}]
                rect via1 [expr {$xp - 0.2}] [expr {$y + 2.26}] [expr {$xp + 0.2}] [expr {$y + 2.64}]
            }
        }
        rect m2 {*}$bus($net)
        lappend pins {*}[pin $net 2 $bus($net)]
    }

    # Q2 over the vout bus
    set names {Q2A Q2B}
    set span 0.0
    foreach name $names { set span [expr {$span + ([sz $name] - 1) * 1.85 + 6.7 + $gap}] }
    set xm [expr {([lindex [dict get $q(Q1A) box] 2] + [lindex [dict get $q(Q1B) box] 0]) / 2.0}]
    set ox [expr {$xm - ($span - $gap) / 2.0 + 3.35}]
    set oy [expr {$y + 3.78 + $gap + 3.33}]
    foreach name $names {
        set q($name) [npn [sz $name] $ox $oy]
        set ox [expr {[lindex [dict get $q($name) box] 2] + $gap + 3.35}]
    }
    foreach name $names {
        lassign [dict get $q($name) e] x1 y1 x2 y2
        if {($x1 + $x2) / 2.0 < $xm} { set xa [expr {$x2 - 1.2}] } else { set xa $x1 }
        rect m2 $xa [expr {$y + 2.4}] [expr {$xa + 1.2}] [expr {$y1 + 0.4}]
    }
    # QR beside Q2B, its emitter strapped to Q2B's on Metal2, base and collector on one column
    set q(QR) [npn [sz QR] $ox $oy]
    lassign [dict get $q(Q2B) e] - ey1 ex1 ey2
    lassign [dict get $q(QR) e] ex2
    rect m2 $ex1 $ey1 $ex2 $ey2
    lassign [dict get $q(QR) b] - by1 bx2
    lassign [dict get $q(QR) c] - - - cy2
    set vr [list [expr {$bx2 - 0.15}] $by1 [expr {$bx2 + 0.6}] [expr {$cy2 + 1.0}]]
    rect m1 {*}$vr
    lappend pins {*}[pin vrep 1 $vr]

    # Q2 collectors and bases
    set top [expr {$oy + 4.3}]
    set ends {}
    foreach name $names {
        lassign [dict get $q($name) b] x1 y1 x2 y2
        if {($x1 + $x2) / 2.0 < $xm} { set xa [expr {$x1 - 0.6}] } else { set xa [expr {$x2 - 0.15}] }
        rect m1 $xa $y1 [expr {$xa + 0.75}] [expr {$top + 0.8}]
        lappend ends $xa [expr {$xa + 0.75}]
    }
    set vb [list [lindex $ends 0] $top [lindex $ends end] [expr {$top + 0.8}]]
    rect m1 {*}$vb
    rect m2 {*}$vb
    rect via1 [expr {[lindex $vb 0] + 0.1}] [expr {$top + 0.1}] [expr {[lindex $vb 2] - 0.1}] [expr {$top + 0.7}]
    lappend pins {*}[pin vbias 2 $vb]

    # tail strip
    set tl [lindex [dict get $q(Q1DA) e] 0]
    set tr [lindex [dict get $q(Q1B) e] 2]
    # Metal5 is kept over Q1d only, where it couples nothing to vout.
    foreach name {Q1DA Q1DB Q1A Q1B} top {5 5 4 4} {
        lassign [dict get $q($name) e] x1 y1 x2 y2
        stack 2 $top [expr {$x1 + 0.1}] [expr {$y - 0.54}] [expr {$x2 - 0.1}] [expr {$y + 0.54}]
    }
    foreach m {m3 m4} { rect $m $tl [expr {$y - 0.6}] $tr [expr {$y + 0.6}] }
    set t5 [list $tl [expr {$y - 0.72}] [lindex [dict get $q(Q1DB) e] 2] [expr {$y + 0.72}]]
    rect m5 {*}$t5
    lappend pins {*}[pin tail 5 $t5]

    # Q1d bases on vmid
    lassign [dict get $q(Q1DA) b] x1 y1
    lassign [dict get $q(Q1DB) b] - - x2 y2
    rect m1 $x1 $y1 $x2 $y2
    rect m1 $x1 [expr {$y - 2.4}] $x2 [expr {$y - 1.9}]
    foreach name {Q1DA Q1DB} {
        lassign [dict get $q($name) b] x1 y1 x2 y2
        foreach i {0 1} {
            set xa [expr {$i == 0 ? $x1 : $x2 - 1.0}]
            rect m1 $xa [expr {$y - 2.4}] [expr {$xa + 1.0}] $y2
        }
    }
    lassign [dict get $q(Q1DA) b] x1
    set vm [list $x1 [expr {$y - 2.4}] $x2 [expr {$y - 1.9}]]
    rect m2 {*}$vm
    rect via1 [expr {$x1 + 0.1}] [expr {$y - 2.34}] [expr {$x2 - 0.1}] [expr {$y - 1.96}]
    lappend pins {*}[pin vmid 2 $vm]
    foreach name {Q1A Q1B} { lappend pins {*}[pin base_q1 1 [dict get $q($name) b]] }
    lappend pins {*}[pin box 0 [list [lindex [dict get $q(Q1DA) box] 0] [expr {$y - 3.33}] [lindex [dict get $q(Q1B) box] 2] $top]]
    return $pins
}

# Q3 under Q1, collectors strapped to Q1's bases
proc group_q3 {x y q1pins} {
    set gap $::npn_gap
    set q3a [npn [sz Q3A] $x $y]
    set ox [expr {[lindex [dict get $q3a box] 2] + $gap + 3.35}]
    set q3b [npn [sz Q3B] $ox $y]
    set pins {}
    set ytop [lindex [pinbox $q1pins base_q1 0] 1]
    set ybar [expr {($ytop + $y + 1.46) / 2.0}]
    set k 0
    foreach q [list $q3a $q3b] {
        set nx [sz [lindex {Q3A Q3B} $k]]
        set ox [lindex [dict get $q e] 0]
        for {set i 0} {$i < $nx} {incr i 2} {
            set xe [expr {$ox + 0.925 + $i * 1.85}]
            rect m1 [expr {$xe - 0.3}] [expr {$y + 1.02}] [expr {$xe + 0.3}] [expr {$ytop + 0.1}]
            rect via1 [expr {$xe - 0.2}] [expr {$ybar - 0.2}] [expr {$xe + 0.2}] [expr {$ybar + 0.2}]
        }
        incr k
    }
    set left [lindex [dict get $q3a c] 0]
    set right [lindex [dict get $q3b c] 2]
    set bar [list $left [expr {$ybar - 0.3}] [expr {$right + 2.0}] [expr {$ybar + 0.3}]]
    rect m2 {*}$bar
    lappend pins {*}[pin base_q1 2 $bar]

    # emitters to vss
    foreach q [list $q3a $q3b] {
        lassign [dict get $q e] x1 y1 x2 y2
        stack 2 4 [expr {$x1 + 0.1}] [expr {$y - 0.6}] [expr {$x2 - 0.1}] [expr {$y + 0.6}]
    }
    set vs [list [expr {$left - 4.0}] [expr {$y - 0.72}] [expr {$right + 1.0}] [expr {$y + 0.72}]]
    rect m3 {*}$vs
    rect m4 {*}$vs
    lappend pins {*}[pin vss 4 $vs]

    # base row
    lassign [dict get $q3a b] x1 y1
    lassign [dict get $q3b b] - - x2 y2
    rect m1 $x1 $y1 $x2 $y2
    rect m1 $x1 [expr {$y - 2.4}] $x2 [expr {$y - 1.9}]
    foreach q [list $q3a $q3b] {
        lassign [dict get $q b] xa ya xb yb
        rect m1 $xa [expr {$y - 2.4}] [expr {$xa + 1.0}] $yb
        rect m1 [expr {$xb - 1.0}] [expr {$y - 2.4}] $xb $yb
    }
    set br [list $x1 [expr {$y - 2.4}] $x2 [expr {$y - 1.9}]]
    rect m2 {*}$br
    rect via1 [expr {$x1 + 0.1}] [expr {$y - 2.34}] [expr {$x2 - 0.1}] [expr {$y - 1.96}]
    lappend pins {*}[pin base_q3 2 $br]
    return $pins
}

# tail sink array
proc group_sink {x y} {
    lassign [dict get $::size MT] kind W L ng count
    set cols $::sink_columns
    set rows [expr {int(ceil($count / double($cols)))}]
    set wf [expr {$W / double($ng)}]
    set pitch [expr {$L + 0.38}]
    set dw [expr {$ng * $pitch}]
    set cp [expr {$dw + 2.0}]
    set rp [expr {$wf + 4.6}]
    set hw [expr {min(1.7, $cp / 2.0 - 0.2)}]
    set x0 [expr {$x - 3.0 - $cols * $cp}]
    set y0 [expr {$y - $rows * $rp / 2.0}]
    set xl [expr {$x0 - 1.0}]
    set xr [expr {$x0 + $cols * $cp}]
    set n 0
    set drains {}
    for {set r 0} {$r < $rows} {incr r} {
        set cy [expr {$y0 + ($r + 0.5) * $rp + 0.7}]
        for {set c 0} {$c < $cols && $n < $count} {incr c} {
            set m [mos $kind $W $L $ng [expr {$x0 + ($c + 0.5) * $cp}] $cy 1 0]
            incr n
        }
        set gy [dict get $m gy]
        lassign [dict get $m d] - dy1 - dy2
        lassign [dict get $m s] - sy1 - sy2
        rect m1 $xl [expr {$gy - 0.08}] [expr {$xr - 1.0}] [expr {$gy + 0.08}]
        rect m1 $xl [expr {$gy - 0.25}] [expr {$xl + 0.8}] [expr {$gy + 0.25}]
        rect via1 [expr {$xl + 0.1}] [expr {$gy - 0.19}] [expr {$xl + 0.7}] [expr {$gy + 0.19}]
        rect m2 [expr {$x0 + 0.4}] $sy1 $xr $sy2
        tap p [expr {$x0 + 0.4}] [expr {$sy1 - 1.5}] $xr [expr {$sy1 - 0.4}]
        rect m2 [expr {$x0 + 0.4}] [expr {$sy1 - 0.5}] $xr $sy1
        rect m3 $x0 $dy1 [expr {$xr - 2.0}] $dy2
        for {set c 0} {$c < $cols} {incr c} {
            set xd [expr {$x0 + ($c + 0.5) * $cp}]
            if {$ng == 1} {
                # one finger: the via lands on a pad beside the drain, clear of the source
                set vx1 [expr {$xd - $dw / 2.0 - 0.43}]
                set vx2 [expr {$xd - $dw / 2.0 + 0.13}]
                rect m2 $vx1 $dy1 $vx2 $dy2
                rect via2 [expr {$vx1 + 0.06}] [expr {$dy1 + 0.1}] [expr {$vx2 - 0.06}] [expr {$dy2 - 0.1}]
            } else {
                rect via2 [expr {$xd - $dw / 2.0}] [expr {$dy1 + 0.1}] [expr {$xd + $dw / 2.0}] [expr {$dy2 - 0.1}]
            }
            rect via3 [expr {$xd - $hw + 0.2}] [expr {$dy1 + 0.1}] [expr {$xd + $hw - 0.2}] [expr {$dy2 - 0.1}]
        }
        lappend drains $dy2
    }
    set ytop [expr {[lindex $drains end] + 1.0}]
    set ybot [expr {$y0 - 0.5}]
    for {set c 0} {$c < $cols} {incr c} {
        set xd [expr {$x0 + ($c + 0.5) * $cp}]
        rect m4 [expr {$xd - $hw}] [expr {$y0 + 2.0}] [expr {$xd + $hw}] $ytop
        rect via4 [expr {$xd - $hw + 0.2}] [expr {$ytop - 1.6}] [expr {$xd + $hw - 0.2}] [expr {$ytop - 0.1}]
    }
    # The row tap lies under the sources, and a 100 um finger reaches far beyond 20 um of it (LU.b),
    # so tie strips run up the gaps: one left of the first column, shared with MTD, and one after
    # every second column, which keeps every part of each column within 5.7 um of a tie. Each strip
    # ends 0.5 um short of the top of the finger, clear of the gate line. The strips face the outer
    # diffusions, the drains, and add about 106 fF from the tail to vss in the core's extraction;
    # with the drains inside, the lighter tail gave a smaller first pulse after a pause, so they stay.
    for {set r 0} {$r < $rows} {incr r} {
        set cy [expr {$y0 + ($r + 0.5) * $rp + 0.7}]
        set yt [expr {$cy + $wf / 2.0 - 0.5}]
        set gaps [list [expr {$x0 - 2.0}]]
        for {set c 1} {$c < $cols - 1} {incr c 2} { lappend gaps [expr {$x0 + ($c + 1) * $cp}] }
        foreach xg $gaps { tie_strip $xg [expr {$ybot - 1.5}] $yt }
    }

    set tail [list [expr {$x0 + $cp / 2.0 - 2.0}] [expr {$ytop - 1.7}] $x [expr {$ytop + 0.8}]]
    rect m5 {*}$tail

    # itail spine and MTD
    set spine [list [expr {$xl - 0.2}] [expr {$y0 + 0.5}] [expr {$xl + 0.8}] [expr {$ytop - 0.5}]]
    rect m2 {*}$spine
    lassign [dict get $::size MTD] kind W L ng
    set wf [expr {$W / double($ng)}]
    set mx [expr {$xl - 4.0 - $ng * $pitch / 2.0}]
    set my [expr {$y0 + $rp / 2.0 + 0.7}]
    set md [mos $kind $W $L $ng $mx $my 1]
    lassign [dict get $md d] a b c d
    rect m2 $a $b [lindex $spine 2] $d
    lassign [dict get $md g] a b c d
    lassign [dict get $md d] - dy1 dx1 dy2
    rect m2 $a $b $c $dy2
    rect m2 $a $dy1 [lindex [dict get $md d] 0] $dy2
    lassign [dict get $md s] a b c d
    tap p [expr {$a - 1.5}] [expr {$b - 1.6}] [expr {$c}] [expr {$b - 0.5}]
    rect m2 [expr {$a - 1.5}] [expr {$b - 0.6}] $c $d
    rect m2 [expr {$a - 1.5}] [expr {$ybot - 1.5}] [expr {$a - 0.5}] $d
    set vs [list [expr {$a - 1.5}] [expr {$ybot - 1.5}] [expr {$xr + 3.0}] [expr {$ybot - 0.5}]]
    rect m2 {*}$vs
    rect m2 [expr {$xr - 0.5}] [expr {$ybot - 1.5}] [expr {$xr + 3.0}] [expr {$ytop - 3.0}]
    stack 2 5 [expr {$xr + 0.1}] [expr {$ybot - 1.4}] [expr {$xr + 2.9}] [expr {$ybot + 8.0}]
    set pins {}
    lappend pins {*}[pin tail 5 $tail]
    lappend pins {*}[pin itail 2 $spine]
    lappend pins {*}[pin vss 5 [list [expr {$xr - 0.4}] [expr {$ybot - 1.9}] [expr {$xr + 3.4}] [expr {$ybot + 8.4}]]]
    lappend pins {*}[pin box 0 [list [expr {$mx - 8.0}] [expr {$ybot - 1.5}] [expr {$xr + 3.0}] [expr {$ytop + 0.8}]]]
    return $pins
}

# MON over MOFF
proc group_switch {x y} {
    lassign [dict get $::size MON] pk pw pl png
    lassign [dict get $::size MOFF] nk nw nl nng
    set pwf [expr {$pw / double($png)}]
    set nwf [expr {$nw / double($nng)}]
    set cx [expr {$x + 2.0 + $png * ($pl + 0.38) / 2.0}]
    set p [mos $pk $pw $pl $png $cx [expr {$y + 1.6 + $pwf / 2.0 + 0.22}] -1]
    set n [mos $nk $nw $nl $nng [expr {$x + 2.0 + $nng * ($nl + 0.38) / 2.0}] [expr {$y - 1.6 - $nwf / 2.0 - 0.22}] 1]
    set pins {}
    lassign [dict get $p d] a b c d
    rect m2 $x [expr {$y - 0.4}] $c [expr {$y + 0.4}]
    rect m2 [expr {$a}] [expr {$y - 0.4}] [expr {$a + 0.5}] $d
    lassign [dict get $n d] a b c d
    rect m2 $a $b [expr {$a + 0.5}] [expr {$y + 0.4}]
    lappend pins {*}[pin base_q1 2 [list $x [expr {$y - 0.4}] [expr {$x + 1.0}] [expr {$y + 0.4}]]]
    # gates
    set gp [dict get $p g]
    set gn [dict get $n g]
    stack 2 3 {*}$gp
    stack 2 3 {*}$gn
    set gx [expr {([lindex $gp 0] + [lindex $gp 2]) / 2.0}]
    wire 3 0.5 $gx [lindex [mid $gn] 1] $gx [lindex [mid $gp] 1]
    lappend pins {*}[pin off 2 $gn]
    # MON's source and well on vhi
    lassign [dict get $p box] bx1 by1 bx2 by2
    lassign [dict get $p s] a b c d
    set t [tap hvn [expr {$bx1}] [expr {$by2 + 0.8}] [expr {$bx2}] [expr {$by2 + 1.8}]]
    rect m2 $a $b $c [lindex $t 1]
    rect nwell [expr {$bx1 - 0.6}] [expr {$by1 + 0.4}] [expr {$bx2 + 0.6}] [expr {$by2 + 2.2}]
    lappend pins {*}[pin vhi 2 $t]
    lassign [dict get $n box] nx1 ny1 nx2 ny2
    lassign [dict get $n s] a b c d
    set t [tap hvp [expr {$nx1}] [expr {$ny1 - 1.8}] [expr {$nx2 + 1.0}] [expr {$ny1 - 0.8}]]
    rect m2 $a [lindex $t 3] $c $d
    lappend pins {*}[pin vss 2 $t]
    return $pins
}

# kick inverter
proc group_kick {x y} {
    lassign [dict get $::size MPB] pk pw pl png
    lassign [dict get $::size MNB] nk nw nl nng
    set pwf [expr {$pw / double($png)}]
    set nwf [expr {$nw / double($nng)}]
    set pp [expr {$pl + 0.38}]
    set cxp [expr {$x + 2.0 + $png * $pp / 2.0}]
    set cxn [expr {$cxp + $png * $pp / 2.0 + 4.0 + $nng * ($nl + 0.38) / 2.0}]
    set p [mos $pk $pw $pl $png $cxp [expr {$y - 0.93 - 0.22 - $pwf / 2.0}] 1]
    set n [mos $nk $nw $nl $nng $cxn [expr {$y - 0.93 - 0.22 - $nwf / 2.0}] 1]
    set pins {}
    # MNB's drain joins on Metal4, over its own gate pad.
    set bar [dict get $p d]
    lassign [dict get $n d] a b c d
    set xm [lindex [mid $bar] 0]
    stack 2 4 $a [expr {$b + 0.06}] $c [expr {$d - 0.06}]
    rect m4 $xm $b $c $d
    lappend pins {*}[pin kick 2 $bar]
    # gates
    set gp [dict get $p g]
    set gn [dict get $n g]
    stack 2 3 {*}$gp
    stack 2 3 {*}$gn
    lassign [dict get $p box] bx1 by1 bx2 by2
    lassign [dict get $n box] nx1 ny1 nx2 ny2
    set yl [expr {min($by1, $ny1) - 3.5}]
    wire 3 0.5 [lindex [mid $gp] 0] [lindex [mid $gp] 1] [lindex [mid $gp] 0] $yl [lindex [mid $gn] 0] $yl [lindex [mid $gn] 0] [lindex [mid $gn] 1]
    lappend pins {*}[pin on 3 [list [expr {[lindex [mid $gp] 0] - 0.25}] [expr {$yl - 0.25}] [expr {[lindex [mid $gp] 0] + 0.25}] [expr {$yl + 0.25}]]]
    # ties
    lassign [dict get $p s] a b c d
    set t [tap n [expr {$bx1 + 1.0}] [expr {$by1 - 1.6}] [expr {$bx2 - 0.2}] [expr {$by1 - 0.6}]]
    rect m2 $a [lindex $t 3] $c $d
    rect nwell [expr {$bx1 - 0.4}] [expr {$by1 - 2.0}] [expr {$bx2 + 0.4}] [expr {$by2 - 0.6}]
    lappend pins {*}[pin vdr 2 $t]
    lassign [dict get $n s] a b c d
    set t [tap p [expr {$nx1 + 0.6}] [expr {$ny1 - 1.6}] [expr {$nx2 + 2.4}] [expr {$ny1 - 0.6}]]
    rect m2 $a [lindex $t 3] $c $d
    lappend pins {*}[pin vss 2 $t]
    return $pins
}

# last driver row, with a channel of Metal4 tracks
proc group_driver {x y} {
    set nets {}
    foreach col $::driver {
        foreach net [lrange $col 2 end] {
            if {$net ni {vdr vss} && $net ni $nets} { lappend nets $net }
        }
    }
    set tp 0.9
    set ch_lo [expr {$y + 1.4}]
    set yp [expr {$ch_lo + [llength $nets] * $tp + 1.2}]
    set i 0
    foreach net $nets { dict set track $net [expr {$ch_lo + 0.45 + $i * $tp}]; incr i }
    set spans {}
    set x0 [expr {$x + 2.0}]
    set ptop $yp
    set nbot $y
    set parts {}
    foreach col $::driver {
        lassign $col pname nname gate pd ps nd ns
        lassign [dict get $::size $pname] pk pw pl png
        lassign [dict get $::size $nname] nk nw nl nng
        set pp [expr {$pl + 0.38}]
        set np [expr {$nl + 0.38}]
        set pwf [expr {$pw / double($png)}]
        set nwf [expr {$nw / double($nng)}]
        set p [mos $pk $pw $pl $png [expr {$x0 + $png / 2.0 * $pp}] [expr {$yp + $pwf / 2.0 + 1.15}] -1]
        set n [mos $nk $nw $nl $nng [expr {$x0 + $nng / 2.0 * $np}] [expr {$y - $nwf / 2.0 - 1.15}] 1]
        set ptop [expr {max($ptop, [lindex [dict get $p box] 3])}]
        set nbot [expr {min($nbot, [lindex [dict get $n box] 1])}]
        lappend parts [list $p $n $ps $ns]
        # gate line
        set gx1 [expr {$x0 - 1.4}]
        set gx2 [expr {$x0 - 0.9}]
        rect m2 $gx1 [lindex [dict get $n g] 1] $gx2 [lindex [dict get $p g] 3]
        dict lappend spans $gate [list $gx1 $gx2]
        # drains
        set nd_box [dict get $n d]
        set pd_box [dict get $p d]
        set dx1 [expr {$x0 - 0.13}]
        set dx2 [expr {$x0 + 0.13}]
        set xe [expr {max([lindex [dict get $p xs] end], [lindex [dict get $n xs] end]) + 0.13}]
        set xr1 [expr {$xe + 0.5}]
        set xr2 [expr {$xr1 + 1.2}]
        set next [expr {$xr1 + 2.4}]
        if {$pd eq $nd} {
            rect m2 $dx1 [lindex $nd_box 1] $dx2 [lindex $pd_box 3]
            dict lappend spans $nd [list $dx1 $dx2]
        } else {
            rect m2 $dx1 [lindex $nd_box 1] $dx2 [dict get $track $nd]
            dict lappend spans $nd [list $dx1 $dx2]
            rect m2 [lindex $pd_box 0] [lindex $pd_box 1] [expr {$xr1 + 0.4}] [lindex $pd_box 3]
            rect m2 $xr1 [dict get $track $pd] [expr {$xr1 + 0.4}] [lindex $pd_box 3]
            dict lappend spans $pd [list $xr1 [expr {$xr1 + 0.4}]]
        }
        # series sources
        foreach {net m} [list $ps $p $ns $n] {
            if {$net in {vdr vss}} continue
            lassign [dict get $m s] a b c d
            rect m2 $a $b [expr {$xr2 + 0.5}] $d
            stack 2 3 $xr2 [expr {$b + 0.06}] [expr {$xr2 + 0.5}] [expr {$d - 0.06}]
            set t [dict get $track $net]
            rect m3 $xr2 [expr {min($b, $t - 0.25)}] [expr {$xr2 + 0.5}] [expr {max($d, $t + 0.25)}]
            dict lappend spans $net [list $xr2 [expr {$xr2 + 0.5}] 3]
            set next [expr {$xr2 + 2.5}]
        }
        set x0 $next
    }
    set xr [expr {$x0 - 1.0}]
    # channel tracks
    set pins {}
    foreach net $nets {
        set t [dict get $track $net]
        set xa 1e9
        set xb -1e9
        foreach s [dict get $spans $net] {
            lassign $s x1 x2 lv
            if {$lv eq ""} {
                stack 2 4 $x1 [expr {$t - 0.2}] $x2 [expr {$t + 0.2}]
            } else {
                stack 3 4 $x1 [expr {$t - 0.2}] $x2 [expr {$t + 0.2}]
            }
            set xa [expr {min($xa, $x1 - 0.1)}]
            set xb [expr {max($xb, $x2 + 0.1)}]
        }
        set trk [list $xa [expr {$t - 0.25}] $xb [expr {$t + 0.25}]]
        rect m4 {*}$trk
        lappend pins {*}[pin $net 4 $trk]
    }
    # rails
    set vss [tap p $x [expr {$nbot - 1.6}] $xr [expr {$nbot - 0.6}]]
    set vdr [tap n [expr {$x + 0.6}] [expr {$ptop + 0.6}] [expr {$xr - 0.6}] [expr {$ptop + 1.6}]]
    rect nwell $x [expr {$yp + 0.5}] $xr [expr {$ptop + 2.0}]
    foreach part $parts {
        lassign $part p n ps ns
        if {$ps eq "vdr"} {
            lassign [dict get $p s] a b c d
            rect m2 $a $b $c [lindex $vdr 1]
        }
        if {$ns eq "vss"} {
            lassign [dict get $n s] a b c d
            rect m2 $a [lindex $vss 3] $c $d
        }
    }
    lappend pins {*}[pin vss 2 $vss] {*}[pin vdr 2 $vdr]
    return $pins
}

# cap_cmim array in its field slots
proc cap_array {name fx fy} {
    lassign [dict get $::field $name] c r cols rows
    set a [sz $name]
    set p $::cap_pitch
    set count [sz $name 2]
    set n 0
    for {set j 0} {$j < $rows} {incr j} {
        for {set i 0} {$i < $cols && $n < $count} {incr i} {
            cmim $a [expr {$fx + ($c + $i + 0.5) * $p}] [expr {$fy + ($r + $j + 0.5) * $p}]
            incr n
        }
    }
    set x1 [expr {$fx + ($c + 0.5) * $p}]
    set y1 [expr {$fy + ($r + 0.5) * $p}]
    set x2 [expr {$x1 + ($cols - 1) * $p}]
    set y2 [expr {$y1 + ($rows - 1) * $p}]
    set h [expr {$a / 2.0 + 0.6}]
    set sheet [list [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]]
    rect m5 {*}$sheet
    if {$cols > 1} { rect m6 $x1 [expr {$y1 - 5}] $x2 [expr {$y2 + 5}] }
    if {$rows > 1} { rect m6 [expr {$x1 - 5}] $y1 [expr {$x2 + 5}] $y2 }
    set t [expr {$a / 2.0 - 0.2}]
    return [dict create sheet $sheet top [list [expr {$x1 - $t}] [expr {$y1 - $t}] [expr {$x2 + $t}] [expr {$y2 + $t}]] \
                centre [list $x1 $y1]]
}

# cap field
proc group_field {fx fy} {
    set pins {}
    foreach name [dict keys $::field] {
        dict set pins $name [cap_array $name $fx $fy]
    }
    set p $::cap_pitch
    set bar [list [expr {$fx + 0.4}] [expr {$fy + 0.4}] [expr {$fx + 2.4}] [expr {$fy + 6 * $p - 0.4}]]
    rect m5 {*}$bar
    rect m5 [expr {$fx + 0.4}] [expr {$fy + 5 * $p - 1.0}] [expr {$fx + 7 * $p - 0.4}] [expr {$fy + 5 * $p + 1.0}]
    rect m5 [expr {$fx + 4 * $p + 0.4}] [expr {$fy + 6 * $p - 1.0}] [expr {$fx + 6 * $p - 0.4}] [expr {$fy + 6 * $p + 1.0}]
    dict set pins vss $bar
    return $pins
}

# RBANK
proc group_rbank {x y} {
    lassign [dict get $::size RBANK] - w l n
    set tops {}
    set bots {}
    for {set i 0} {$i < $n} {incr i} {
        set r [rppd $w $l $x [expr {$y + $i * 4.0}]]
        lappend tops [dict get $r a]
        lappend bots [dict get $r b]
    }
    set xl [expr {$x - $w / 2.0}]
    set xr [expr {$x + $w / 2.0}]
    foreach a $tops b $bots {
        lassign $a x1 y1 x2 y2
        stack 2 3 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x1 + 8.0}] [expr {$y2 - 0.06}]
        lassign $b x1 y1 x2 y2
        stack 2 4 [expr {$x2 - 8.0}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    }
    set ytop [expr {[lindex [lindex $tops end] 3] + 0.5}]
    set ybot [expr {[lindex [lindex $bots 0] 1] - 0.5}]
    set vcc [list [expr {$xl - 3.0}] $ybot [expr {$xl + 8.0}] $ytop]
    rect m3 {*}$vcc
    rect m4 [expr {$xr - 8.0}] $ybot [expr {$xr + 3.0}] $ytop
    set ym [expr {($ybot + $ytop) / 2.0}]
    stack 4 6 [expr {$xr + 0.5}] [expr {$ym - 3.0}] [expr {$xr + 2.5}] [expr {$ym + 3.0}]
    return [list vcc $vcc vcc_bank [list [expr {$xr + 0.5}] [expr {$ym - 4.0}] [expr {$xr + 2.5}] [expr {$ym + 4.0}]]]
}

# stack up to TopMetal2
proc riser {x y {from 2}} {
    stack $from 7 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    return [list [expr {$x - 1.5}] [expr {$y - 1.5}] [expr {$x + 1.5}] [expr {$y + 1.5}]]
}

proc build {} {
    set ::top nlqsi_core
    load $::top
    drc off

    # groups
    lassign [org hot] hx hy
    set ph [group_hot $hx $hy]
    set q1a [pinbox $ph base_q1 0]
    set q3x [expr {[lindex $q1a 0] + 0.975}]
    set q3y [expr {$hy - 3.33 - $::npn_gap - 3.78}]
    set p3 [group_q3 $q3x $q3y $ph]
    set ps [group_sink {*}[org sink]]
    set sw [group_switch [lindex [org switch] 0] [lindex [mid [pinbox $p3 base_q1]] 1]]
    set pk [group_kick {*}[org kick]]
    set pd [group_driver {*}[org driver]]
    set pf [group_field {*}[org field]]
    set pr [group_rbank {*}[org rbank]]

    # tail
    lassign [pinbox $ps tail] x1 y1 x2 y2
    lassign [pinbox $ph tail] tx1 ty1 tx2 ty2
    rect m5 [expr {$x2 - 3.0}] $ty1 $tx1 $ty2
    rect m5 [expr {$x2 - 3.0}] [expr {min($y1, $ty1)}] $x2 [expr {max($y2, $ty2)}]

    # vout
    set vo [pinbox $ph vout]
    port_label vout 2 {*}[mid $vo]
    port_label vrep 1 {*}[mid [pinbox $ph vrep]]

    # CCOIL at the coil's vcc end
    lassign [pinbox $ph vcc_coil] x1 y1 x2 y2
    set a [sz CCOIL]
    set cc [cmim $a [expr {[lindex [pinbox $ph box] 0] + $a / 2.0 - 3.5}] [expr {$y2 + 8.0 + $a / 2.0}]]
    set xc [expr {($x1 + $x2) / 2.0}]
    stack 2 6 [expr {$xc - 6.0}] [expr {$y1 + 0.06}] [expr {$xc + 6.0}] [expr {$y2 - 0.06}]
    lassign [dict get $cc top] cx1 cy1 cx2 cy2
    rect m6 [expr {$xc - 6.5}] [expr {$y1 - 0.3}] [expr {$xc + 6.5}] [expr {$cy1 + 2.0}]
    port_label vcc_coil 6 $xc [expr {$y2 + 2.0}]
    set ccb [dict get $cc bottom]

    # CBL beside Q2
    lassign [pinbox $ph vbias] x1 y1 x2 y2
    set a [sz CBL]
    set cbl [cmim $a [expr {[lindex $ccb 2] + 2.0 + $a / 2.0 + 0.6}] [expr {$y2 + 3.0 + $a / 2.0 + 0.6}]]
    set xb [expr {$x2 - 1.5}]
    stack 2 6 [expr {$xb - 1.0}] [expr {$y1 + 0.06}] [expr {$xb + 1.0}] [expr {$y2 - 0.06}]
    lassign [dict get $cbl top] bx1 by1 bx2 by2
    rect m6 [expr {$xb - 1.0}] [expr {$y1 - 0.4}] [expr {$xb + 1.0}] [expr {$by1 + 2.0}]
    port_label vbias 2 [expr {$x1 + 1.0}] [expr {($y1 + $y2) / 2.0}]

    # base_q1 to the switch pair and CON
    lassign [pinbox $p3 base_q1] x1 y1 x2 y2
    lassign [pinbox $sw base_q1] sx1 sy1 sx2 sy2
    set yb [expr {($y1 + $y2) / 2.0}]
    wire 2 0.8 $x2 $yb [expr {$sx1 + 0.5}] $yb [expr {$sx1 + 0.5}] [expr {($sy1 + $sy2) / 2.0}]
    lassign [pinbox $sw vhi] hx1 hy1 hx2 hy2
    set a [sz CON]
    set con [cmim $a [expr {$hx2 + 3.5 + $a / 2.0}] [expr {$sy1 - 1.0}]]
    lassign [dict get $con bottom] cx1 cy1 cx2 cy2
    wire 2 0.8 $sx2 [expr {($sy1 + $sy2) / 2.0}] [expr {$cx1 + 2.0}] [expr {($sy1 + $sy2) / 2.0}]
    stack 2 5 [expr {$cx1 + 1.0}] [expr {$sy1 + 0.05}] [expr {$cx1 + 3.0}] [expr {$sy2 - 0.05}]

    # kick path and RQ3
    lassign [pinbox $p3 base_q3] bx1 by1 bx2 by2
    set a [sz CKICK]
    set b [sz CKICK 3]
    set ckx [expr {($bx1 + $bx2) / 2.0}]
    set ck [cmim $a $ckx [expr {$by1 - 1.5 - $b / 2.0 - 0.6}] $b]
    lassign [dict get $ck bottom] kx1 ky1 kx2 ky2
    rect m5 [expr {$ckx - 2.0}] $ky2 [expr {$ckx + 2.0}] $by2
    stack 2 5 [expr {$ckx - 1.9}] [expr {$by1 + 0.05}] [expr {$ckx + 1.9}] [expr {$by2 - 0.05}]
    lassign [pinbox $pk kick] x1 y1 x2 y2
    lassign [dict get $ck top] tx1 ty1 tx2 ty2
    set kx [expr {($x1 + $x2) / 2.0}]
    stack 2 6 [expr {$kx - 1.5}] [expr {$y1 + 0.06}] [expr {$kx + 1.5}] [expr {$y2 - 0.06}]
    rect m6 [expr {$kx - 2.1}] [expr {$y1 - 0.6}] [expr {$kx + 2.1}] [expr {$ty1 + 3.0}]
    set rq [rppd [sz RQ3] [sz RQ3 2] [expr {$bx1 - 2.0}] [expr {$by1 - 3.0}]]
    lassign [dict get $rq a] ax1 ay1 ax2 ay2
    rect m2 $ax1 $ay1 [expr {$bx1 + 0.5}] $by2
    lassign [dict get $rq b] ax1 ay1 ax2 ay2
    set vq3 [riser [expr {($ax1 + $ax2) / 2.0}] [expr {$ay1 - 2.0}]]
    rect m2 $ax1 [expr {$ay1 - 2.0}] $ax2 $ay2

    # driver outputs
    set xr 0
    foreach net {on off charge} {
        set xr [expr {max($xr, [lindex [pinbox $pd $net] 2])}]
    }
    set i 0
    foreach net {on off charge} {
        lassign [pinbox $pd $net] x1 y1 x2 y2
        set xv($net) [expr {$xr + 1.5 + $i * 1.2}]
        rect m4 $x2 $y1 [expr {$xv($net) + 0.25}] $y2
        stack 3 4 [expr {$xv($net) - 0.25}] $y1 [expr {$xv($net) + 0.25}] $y2
        set yv($net) [expr {($y1 + $y2) / 2.0}]
        incr i
    }
    lassign [pinbox $pk on] x1 y1 x2 y2
    wire 3 0.5 $xv(on) $yv(on) $xv(on) [expr {($y1 + $y2) / 2.0}] $x1 [expr {($y1 + $y2) / 2.0}]
    lassign [pinbox $sw off] x1 y1 x2 y2
    set yo [expr {[lindex [pinbox $p3 base_q3] 1] - 1.5}]
    wire 3 0.5 $xv(off) $yv(off) $xv(off) $yo [expr {$x1 + 0.4}] $yo [expr {$x1 + 0.4}] $y1
    stack 2 3 $x1 $y1 [expr {$x1 + 0.8}] $y2
    lassign [dict get $con top] tx1 ty1 tx2 ty2
    lassign [dict get $con bottom] - cy1
    set yc [expr {$cy1 - 2.0}]
    wire 3 0.5 $xv(charge) $yv(charge) $xv(charge) $yc [expr {$tx1 + 2.0}] $yc
    stack 3 6 [expr {$tx1 + 1.0}] [expr {$yc - 0.5}] [expr {$tx1 + 3.0}] [expr {$yc + 0.5}]
    rect m6 [expr {$tx1}] [expr {$yc - 0.82}] [expr {$tx1 + 4.0}] [expr {$ty1 + 2.0}]

    # cut and hold
    foreach net {cut hold} {
        lassign [pinbox $pd $net] x1 y1 x2 y2
        port_label $net 4 [expr {$x1 + 0.3}] [expr {($y1 + $y2) / 2.0}]
    }

    # field connections
    lassign [pinbox $sw vhi] x1 y1 x2 y2
    set vh [riser [expr {$x2 - 2.0}] [expr {($y1 + $y2) / 2.0}]]
    lassign [dict get [dict get $pf CREF] top] tx1 ty1 tx2 ty2
    set yh [expr {($y1 + $y2) / 2.0}]
    wire 7 3.0 [expr {$x2 - 2.0}] $yh [expr {$tx1 + 6.0}] $yh
    tv2 [expr {$tx1 + 6.0}] $yh
    port_label vhi 2 [expr {$x1 + 1.0}] $yh

    lassign [mid $vq3] qx qy
    lassign [dict get [dict get $pf CQ3] top] tx1 ty1 tx2 ty2
    wire 7 3.0 $qx $qy [expr {$tx1 + 6.0}] $qy [expr {$tx1 + 6.0}] [expr {$ty1 + 6.0}]
    tv2 [expr {$tx1 + 6.0}] [expr {$ty1 + 6.0}]
    port_label vq3 7 $qx $qy

    lassign [pinbox $ph vmid] x1 y1 x2 y2
    set vmx [expr {$x1 - 1.5}]
    rect m2 [expr {$vmx - 1.0}] $y1 $x1 $y2
    set vm [riser $vmx [expr {($y1 + $y2) / 2.0}]]
    lassign [dict get [dict get $pf CMID] top] tx1 ty1 tx2 ty2
    set ym [expr {$ty1 + 4.0}]
    wire 7 3.0 $vmx [expr {($y1 + $y2) / 2.0}] $vmx [expr {$qy - 6.0}] [expr {$tx1 + 4.0}] [expr {$qy - 6.0}] [expr {$tx1 + 4.0}] $ym
    tv2 [expr {$tx1 + 4.0}] $ym
    port_label vmid 2 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]

    lassign [dict get $pr vcc_bank] x1 y1 x2 y2
    lassign [dict get [dict get $pf CBANK] top] tx1 ty1 tx2 ty2
    rect m6 $x1 $y1 [expr {$tx1 + 2.0}] $y2

    port_label itail 2 {*}[mid [pinbox $ps itail]]

    # vss
    set fv [dict get $pf vss]
    set sv [pinbox $ps vss]
    set sb [pinbox $ps box]
    set yt [expr {[lindex [pinbox $pd vss] 1] - 6.0}]
    set xl [expr {[lindex $sb 0] - 4.0}]
    set ring [list $xl [expr {$yt - 4.0}] [expr {[lindex $fv 2]}] $yt]
    rect m5 {*}$ring
    rect m5 $xl [expr {$yt - 4.0}] [expr {$xl + 4.0}] [expr {[lindex $ccb 3] + 4.0}]
    rect m5 $xl [expr {[lindex $ccb 3] + 0.5}] [expr {[lindex $ccb 0] + 8.0}] [expr {[lindex $ccb 3] + 4.0}]
    rect m5 [lindex $ccb 0] [expr {[lindex $ccb 3] - 2.0}] [expr {[lindex $ccb 0] + 8.0}] [expr {[lindex $ccb 3] + 4.0}]
    rect m5 [lindex $sv 0] [lindex $ring 1] [lindex $sv 2] [lindex $sv 3]
    lassign [pinbox $pd vss] x1 y1 x2 y2
    stack 2 5 [expr {$x2 - 6.0}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    rect m5 [expr {$x2 - 6.0}] [lindex $ring 1] $x2 $y2
    port_label vss 5 [expr {$xl + 2.0}] [expr {$yt - 2.0}]

    lassign [pinbox $p3 vss] x1 y1 x2 y2
    lassign [pinbox $ps itail] - - - -
    set spx [expr {[lindex $sv 0] + 1.9}]
    stack 2 4 [expr {$spx - 1.2}] [expr {$y1 + 0.06}] [expr {$spx + 1.2}] [expr {$y2 - 0.06}]
    rect m4 $spx $y1 $x1 $y2
    lassign [pinbox $sw vss] tx1 ty1 tx2 ty2
    stack 2 4 [expr {$tx2 - 1.5}] [expr {$ty1 + 0.06}] [expr {$tx2 - 0.06}] [expr {$ty2 - 0.06}]
    rect m4 $x2 $y1 $tx2 $y2
    rect m4 [expr {$tx2 - 1.5}] $ty1 $tx2 $y2
    lassign [pinbox $pk vss] tx1 ty1 tx2 ty2
    stack 2 4 [expr {$tx2 - 1.0}] [expr {$ty1 + 0.06}] [expr {$tx2 - 0.06}] [expr {$ty2 - 0.06}]
    rect m4 [expr {$tx2 - 1.06}] $ty1 $tx2 $y2

    # vdr and its de-Q network
    lassign [pinbox $pd vdr] x1 y1 x2 y2
    lassign [pinbox $pk vdr] kx1 ky1 kx2 ky2
    rect m2 $kx1 $y1 [expr {$kx1 + 2.0}] $ky2
    set xd [expr {[lindex $fv 0] - 7.0}]
    rect m2 $x2 $y1 [expr {$xd + 1.0}] $y2
    stack 2 4 [expr {$xd - 0.9}] [expr {$y1 + 0.06}] [expr {$xd + 0.9}] [expr {$y2 - 0.06}]
    port_label vdr 2 [expr {$x1 + 2.0}] [expr {($y1 + $y2) / 2.0}]
    lassign [org rdd] rx ry
    set rdd [rppd [sz RDD] [sz RDD 2] $rx $ry]
    lassign [dict get $rdd b] bx1 by1 bx2 by2
    stack 2 4 [expr {$bx2 - 2.0}] [expr {$by1 + 0.06}] [expr {$bx2 - 0.06}] [expr {$by2 - 0.06}]
    rect m4 [expr {$xd - 1.0}] $y1 [expr {$xd + 1.0}] $by2
    rect m4 [expr {$bx2 - 2.0}] $by1 [expr {$xd + 1.0}] $by2
    lassign [dict get $rdd a] ax1 ay1 ax2 ay2
    set yd [expr {$ay2 + 1.0}]
    riser [expr {$ax1 + 2.0}] $yd
    rect m2 [expr {$ax1 + 1.0}] $ay1 [expr {$ax1 + 3.0}] $yd
    lassign [dict get [dict get $pf CDD] top] tx1 ty1 tx2 ty2
    wire 7 3.0 [expr {$ax1 + 2.0}] $yd [expr {$tx1 + 6.0}] $yd
    tv2 [expr {$tx1 + 6.0}] $yd

    # CDDB down the field's edge, its plate on CDD's and its vss sheet joined to CBANK's
    lassign [dict get [dict get $pf CDDB] sheet] sx1 sy1 - sy2
    rect m5 [expr {$sx1 - 2.0}] $sy1 [expr {$sx1 + 1.0}] $sy2
    lassign [dict get [dict get $pf CDD] centre] - cy
    lassign [dict get [dict get $pf CDDB] centre] cx by
    set yb [expr {$by + 4 * $::cap_pitch - 5.0}]
    tv2 $cx $cy
    wire 7 3.0 $cx $cy $cx $yb
    tv2 $cx $yb

    # vbias de-Q network
    lassign [org rbd] rx ry
    set rbd [rppd [sz RBD] [sz RBD 2] $rx $ry]
    lassign [dict get $rbd b] bx1 by1 bx2 by2
    lassign [dict get $cbl top] tx1 ty1 tx2 ty2
    set xb [expr {$bx1 + 2.0}]
    stack 2 6 [expr {$xb - 1.5}] [expr {$by1 + 0.06}] [expr {$xb + 1.5}] [expr {$by2 - 0.06}]
    rect m6 [expr {$xb - 1.5}] [expr {$ty2 - 2.0}] [expr {$xb + 1.5}] $by2
    lassign [dict get $rbd a] ax1 ay1 ax2 ay2
    set yd [expr {$ay2 + 1.5}]
    riser [expr {$ax1 + 12.0}] $yd
    rect m2 [expr {$ax1 + 11.0}] $ay1 [expr {$ax1 + 13.0}] $yd
    lassign [dict get [dict get $pf CBD] top] tx1 ty1 tx2 ty2
    wire 7 3.0 [expr {$ax1 + 12.0}] $yd [expr {$tx1 + 6.0}] $yd
    tv2 [expr {$tx1 + 6.0}] $yd

    # vcc
    lassign [dict get $pr vcc] x1 y1 x2 y2
    set xc [expr {$xd - 4.0}]
    set cbb [dict get $cbl bottom]
    set yc [expr {[lindex [dict get [dict get $pf CBD] sheet] 1] + 5.0}]
    rect m3 $x1 [expr {$y2 - 0.5}] [expr {$xc + 1.0}] [expr {$y2 + 1.5}]
    rect m3 [expr {$xc - 1.0}] [expr {$y2 - 0.5}] [expr {$xc + 1.0}] $yc
    stack 3 5 [expr {$xc - 1.0}] [expr {$yc - 1.0}] [expr {$xc + 1.0}] [expr {$yc + 1.0}]
    rect m5 [expr {[lindex $cbb 2] - 1.0}] [expr {$yc - 2.0}] [expr {[lindex [dict get [dict get $pf CBD] sheet] 0] + 1.0}] [expr {$yc + 2.0}]
    port_label vcc 3 [expr {$x1 + 1.5}] [expr {($y1 + $y2) / 2.0}]
    return
}

set out [expr {[info exists env(NLQSI_OUT)] ? $env(NLQSI_OUT) : "build/layout"}]
file mkdir $out
crashbackups stop
drc off
set top nlqsi_core
cellname create $top
build
load $top
select top cell
puts "nlqsi_core: [box values] um"
gds write [file join $out nlqsi_core.raw.gds]

# Magic writes rppd without EXTBlock (111/0), so it is added over each resistor's pSD.
set extblock {
import sys
import klayout.db as db
source, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)
block, psd = layout.layer(111, 0), layout.layer(14, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd_"):
        cell.shapes(block).insert(db.Region(cell.shapes(psd)))
layout.write(target)
}
exec $env(PYTHON_EXE) - [file join $out nlqsi_core.raw.gds] [file join $out nlqsi_core.gds] << $extblock
puts "wrote [file join $out nlqsi_core.gds]"
quit -noprompt
