# Layout of nlqsi_core, the drawn core of CITEP: Q1, Q2, the discharge device Q3, the last driver,
# the bleed sink, the decoupling bank and the de-Q networks.
#
# Run in batch Magic from the project's root (make layout does this):
#   NLQSI_OUT=build/layout magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/nlqsi_core.tcl
# It writes $NLQSI_OUT/nlqsi_core.gds. The npn13G2 cells come from the kit's KLayout PCell, run
# through $PYTHON_EXE; the MOS devices, rppd resistors and cap_cmim units come from Magic's generators.
#
# Units are um. Every placement group is one procedure that takes its origin and returns its pins
# as {net {layer x1 y1 x2 y2} ...}; the nets between groups are wired at the end, from those pins.
# Layers: m1..m5 are Metal1..Metal5, m6 is TopMetal1, m7 is TopMetal2, via5 is TopVia1, via6 TopVia2.

# ------------------------------------------------------------------------------------------------
# Device sizes: W and L in um, W is the total width, ng the number of gate fingers.
# ------------------------------------------------------------------------------------------------

set size {
    Q1A  {npn13G2 8}
    Q1B  {npn13G2 8}
    Q2A  {npn13G2 4}
    Q2B  {npn13G2 4}
    Q3A  {npn13G2 8}
    Q3B  {npn13G2 8}
    QBA  {npn13G2 10}
    QBB  {npn13G2 10}
    MPA2 {sg13_lv_pmos 20 0.13 2}
    MPA  {sg13_lv_pmos 20 0.13 2}
    MNA  {sg13_lv_nmos 32 0.13 4}
    MNA2 {sg13_lv_nmos 1 0.13 1}
    MPB  {sg13_lv_pmos 72 0.13 9}
    MNB  {sg13_lv_nmos 6 0.13 1}
    MPN1 {sg13_lv_pmos 6 0.13 1}
    MPN2 {sg13_lv_pmos 6 0.13 1}
    MNN1 {sg13_lv_nmos 2 0.13 1}
    MNN2 {sg13_lv_nmos 1 0.13 1}
    MPC  {sg13_lv_pmos 6 0.13 1}
    MNC  {sg13_lv_nmos 6 0.13 1}
    MPE  {sg13_lv_pmos 3 0.13 1}
    MNE  {sg13_lv_nmos 4 0.13 1}
    MON  {sg13_lv_pmos 12 0.13 1}
    MOFF {sg13_lv_nmos 4 0.13 1}
    MINP {sg13_lv_pmos 1 0.13 1}
    MINN {sg13_lv_nmos 0.5 0.13 1}
    MBP  {sg13_lv_pmos 40 0.13 4}
    MBN  {sg13_lv_nmos 1 0.13 1}
    RQ3  {rppd 0.5 1.17 1}
    RBE  {rppd 70 0.5 1}
    RBANK {rppd 50 0.5 8}
    RDD  {rppd 20 0.5 1}
    RBD  {rppd 50 0.5 1}
    CON   {cap_cmim 10 1}
    CKICK {cap_cmim 10.5 1}
    CREF  {cap_cmim 58 4}
    CQ3   {cap_cmim 58 2}
    CCOIL {cap_cmim 57 1}
    CBANK {cap_cmim 58 30}
    CDD   {cap_cmim 58 2}
    CBL   {cap_cmim 36.5 1}
    CBD   {cap_cmim 58 4}
}

# Pitch of the cap_cmim field, and the origin of each placement group. The field has 7 x 7 slots:
# CBANK in columns 0-5 of rows 0-4, CREF and CQ3 in row 5, the de-Q caps in rows 5 and 6; column 6
# of rows 0-4 is free for the decoupling of a separate driver rail. Left of Q1 and above the
# driver there is room for a second Q1 pair and a tail sink; mos takes sg13_hv devices as well.
set cap_pitch 60.0
set origin {
    q1q2    {20 405}
    q3      {20 393}
    driver  {8 340}
    bleed   {8 300}
    bank    {160 0}
    deq     {160 300}
}

proc sz {name {i 0}} { return [lindex [dict get $::size $name] $i] }
proc org {group} { return [dict get $::origin $group] }

# ------------------------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------------------------

proc r2 {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [r2 $x1]um [r2 $y1]um [r2 $x2]um [r2 $y2]um
    paint $layer
}

proc erase_rect {layer x1 y1 x2 y2} {
    box values [r2 $x1]um [r2 $y1]um [r2 $x2]um [r2 $y2]um
    erase $layer
}

# metal layers by level, the via above each, and the enclosure of that via by the metal below and above
set metal {m1 m2 m3 m4 m5 m6 m7}
set cut   {via1 via2 via3 via4 via5 via6}
set below {0.06 0.06 0.06 0.06 0.12 0.0}
set above {0.06 0.06 0.06 0.06 0.52 0.0}
set least {0.21 0.21 0.21 0.21 0.64 2.0}

# vias from metal level a to level b (1..7) in the box, with the metals around them; a box smaller
# than a via level's least cut region is grown about its centre for that level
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

# a wire of the given metal level along a path of points, width w
proc wire {level w args} {
    set layer [lindex $::metal [expr {$level - 1}]]
    set h [expr {$w / 2.0}]
    foreach {xa ya} [lrange $args 0 end-2] {xb yb} [lrange $args 2 end] {
        if {$xb eq ""} break
        rect $layer [expr {min($xa, $xb) - $h}] [expr {min($ya, $yb) - $h}] \
                    [expr {max($xa, $xb) + $h}] [expr {max($ya, $yb) + $h}]
    }
}

# a port label on metal in the top cell
proc port_label {name level x y} {
    set layer [lindex $::metal [expr {$level - 1}]]
    set h [expr {$level >= 6 ? 1.0 : 0.2}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    box values [r2 $x]um [r2 $y]um [r2 $x]um [r2 $y]um
    label $name c $layer
}

# place a cell with the centre of its bounding box at (cx, cy); returns the placed box
proc place {cell cx cy} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    load $::top
    set w [expr {($x2 - $x1) / 2.0}]
    set h [expr {($y2 - $y1) / 2.0}]
    box values [r2 [expr {$cx - $w}]]um [r2 [expr {$cy - $h}]]um [r2 [expr {$cx - $w}]]um [r2 [expr {$cy - $h}]]um
    getcell $cell
    return [list [expr {$cx - $w}] [expr {$cy - $h}] [expr {$cx + $w}] [expr {$cy + $h}]]
}

proc pin {net level x1 y1 x2 y2} { return [list $net [list $level $x1 $y1 $x2 $y2]] }

# ------------------------------------------------------------------------------------------------
# Devices: one procedure for each kind
# ------------------------------------------------------------------------------------------------

# A cell from Magic's generator for a device, named by its parameters. (magic::gencell_makecell
# names cells by a short hash that gives two different devices the same name.)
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

# npn13G2 with nx emitters, from the kit's KLayout PCell, read with 'gds readonly true' so that its
# layers stay as the kit drew them. (ox, oy) is the PCell's origin, the centre of the first emitter.
# Returns its terminals: the collector strip (Metal1, top), the base strip (Metal1, bottom) and the
# emitter band (Metal2, middle), as boxes.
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

proc npn {nx ox oy} {
    set cell [npn_cell $nx]
    set e [expr {($nx - 1) * 1.85}]
    # the PCell's box runs from (-3.35, -3.33) to (e + 3.35, 3.78) about its origin
    place $cell [expr {$ox + $e / 2.0}] [expr {$oy + 0.225}]
    return [dict create \
        c [list [expr {$ox - 0.925}] [expr {$oy + 1.02}] [expr {$ox + $e + 0.925}] [expr {$oy + 1.46}]] \
        b [list [expr {$ox - 0.975}] [expr {$oy - 1.26}] [expr {$ox + $e + 0.975}] [expr {$oy - 1.02}]] \
        e [list [expr {$ox - 0.925}] [expr {$oy - 0.785}] [expr {$ox + $e + 0.925}] [expr {$oy + 0.77}]] \
        box [list [expr {$ox - 3.35}] [expr {$oy - 3.33}] [expr {$ox + $e + 3.35}] [expr {$oy + 3.78}]]]
}

# MOS transistor from Magic's generator, centred at (cx, cy), with ng fingers of W/ng each.
# side 1: drain bus (Metal2) above the device and source bus below; side -1: the other way round.
# The gate is brought out on the drain side, to a Metal2 pad left of the device.
# Returns boxes (Metal2): g, d, s, and the strips' x as xs.
proc mos {kind W L ng cx cy side} {
    set wf [expr {$W / double($ng)}]
    set cell [generated $kind w $wf l $L nf $ng guard 0 conn_gates 1 \
                  viasrc 0 viadrn 0 viagate 0]
    place $cell $cx $cy
    set pitch [expr {$L + 0.38}]
    set ys [expr {$wf / 2.0 - 0.07}]
    set yb [expr {$wf / 2.0 + 0.22}]
    set xs {}
    for {set i 0} {$i <= $ng} {incr i} { lappend xs [expr {$cx + ($i - $ng / 2.0) * $pitch}] }
    set x0 [lindex $xs 0]
    set xn [lindex $xs end]
    # buses: near (drain) side and far (source) side
    set dy1 [expr {$cy + $side * ($yb + 0.43)}]
    set dy2 [expr {$cy + $side * ($yb + 0.93)}]
    set sy1 [expr {$cy - $side * ($yb + 0.43)}]
    set sy2 [expr {$cy - $side * ($yb + 0.93)}]
    set i 0
    foreach x $xs {
        rect via1 [expr {$x - 0.13}] [expr {$cy - $ys + 0.05}] [expr {$x + 0.13}] [expr {$cy + $ys - 0.05}]
        if {$i % 2 == 0} { set to $dy2 } else { set to $sy2 }
        set from [expr {$cy - $side * [expr {$i % 2 == 0 ? $ys : -$ys}]}]
        rect m2 [expr {$x - 0.13}] [expr {min($from, $to)}] [expr {$x + 0.13}] [expr {max($from, $to)}]
        incr i
    }
    set d [list [expr {$x0 - 0.13}] [expr {min($dy1, $dy2)}] [expr {$xn + 0.13}] [expr {max($dy1, $dy2)}]]
    set s [list [expr {$x0 - 0.13}] [expr {min($sy1, $sy2)}] [expr {$xn + 0.13}] [expr {max($sy1, $sy2)}]]
    if {$ng % 2 == 1} {
        # the last strip is a source: the drain bus ends at the last drain
        lset d 2 [expr {[lindex $xs end-1] + 0.13}]
        lset s 0 [expr {[lindex $xs 1] - 0.13}]
    } else {
        lset s 0 [expr {[lindex $xs 1] - 0.13}]
        lset s 2 [expr {[lindex $xs end-1] + 0.13}]
    }
    rect m2 {*}$d
    rect m2 {*}$s
    # gate: the generator's gate bar on the drain side, stretched left to a pad
    set gy [expr {$cy + $side * $yb}]
    set gx [expr {$ng == 1 ? ($x0 + $xn) / 2.0 : $x0}]
    rect m1 [expr {$x0 - 1.4}] [expr {$gy - 0.08}] $gx [expr {$gy + 0.08}]
    rect m1 [expr {$x0 - 1.4}] [expr {$gy - 0.25}] [expr {$x0 - 0.55}] [expr {$gy + 0.25}]
    rect m2 [expr {$x0 - 1.4}] [expr {$gy - 0.25}] [expr {$x0 - 0.55}] [expr {$gy + 0.25}]
    rect via1 [expr {$x0 - 1.34}] [expr {$gy - 0.19}] [expr {$x0 - 0.61}] [expr {$gy + 0.19}]
    set g [list [expr {$x0 - 1.4}] [expr {$gy - 0.25}] [expr {$x0 - 0.55}] [expr {$gy + 0.25}]]
    # the gate bar on the other side is left as drawn, widened to the least Metal1 area
    set fy [expr {$cy - $side * $yb}]
    rect m1 [expr {$gx - 0.3}] [expr {$fy - 0.08}] [expr {$gx + 0.3}] [expr {$fy + 0.08}]
    set h [expr {$wf / 2.0 + 0.37}]
    return [dict create g $g d $d s $s xs $xs \
                box [list [expr {$x0 - 1.4}] [expr {$cy - $h}] [expr {$xn + 0.6}] [expr {$cy + $h}]]]
}

# rppd with 'bar 0' (CntB.h1), w wide and l long, centred at (cx, cy), current flowing along y.
# Its two ends are Metal1 strips, widened here to 0.5 um outward and given Metal2 on top.
# Returns the two ends (Metal2) as a (top) and b (bottom).
proc rppd {w l cx cy} {
    set cell [generated rppd w $w l $l bar 0 guard 0 vias 0]
    place $cell $cx $cy
    set hw [expr {$w / 2.0 - 0.02}]
    set yc [expr {$l / 2.0 + 0.2}]
    set a [list [expr {$cx - $hw}] [expr {$cy + $yc}] [expr {$cx + $hw}] [expr {$cy + $yc + 0.6}]]
    set b [list [expr {$cx - $hw}] [expr {$cy - $yc - 0.6}] [expr {$cx + $hw}] [expr {$cy - $yc}]]
    foreach end [list $a $b] {
        rect m1 {*}$end
        lassign $end x1 y1 x2 y2
        rect m2 $x1 $y1 $x2 $y2
        rect via1 [expr {$x1 + 0.06}] [expr {$y1 + 0.12}] [expr {$x2 - 0.06}] [expr {$y2 - 0.12}]
    }
    return [dict create a $a b $b]
}

# cap_cmim of side a at (cx, cy): its top plate is TopMetal1 (with TopVia1 to the MIM), its bottom
# plate Metal5, 0.6 um larger than the MIM. The generator's limit of 30 um is lifted: the kit's rule
# is an area of at most 5625 um2 (MIM.g).
proc cmim {a cx cy} {
    set cell [generated cap_cmim w $a l $a wmax 75 lmax 75]
    place $cell $cx $cy
    set h [expr {$a / 2.0}]
    return [dict create top [list [expr {$cx - $h + 0.2}] [expr {$cy - $h + 0.2}] [expr {$cx + $h - 0.2}] [expr {$cy + $h - 0.2}]] \
                bottom [list [expr {$cx - $h - 0.6}] [expr {$cy - $h - 0.6}] [expr {$cx + $h + 0.6}] [expr {$cy + $h + 0.6}]]]
}

# substrate tie (ptap) or well tie (ntap, in an nwell drawn around it), a strip of Metal1 with contacts
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    if {$kind eq "n"} { rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}] }
    rect $diff $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
    rect $cont [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

# ------------------------------------------------------------------------------------------------
# Placement groups
# ------------------------------------------------------------------------------------------------

# Q1 pair at the coil port, Q2 pair beside it on vout. (x, y) is the origin of Q1A's first emitter.
# Collectors face up to the vout bus (Metal1 to Metal4), emitters go straight up to a Metal5 vss
# strip, so the vout and emitter loops are as short as the devices allow. Q2's emitters drop onto a
# Metal3 plate that is the vout bus itself; Q2's collector and base are joined on its right side.
proc group_q1q2 {x y} {
    set gap 1.0
    set q1a [npn [sz Q1A 1] $x $y]
    set ox [expr {[lindex [dict get $q1a box] 2] + $gap + 3.35}]
    set q1b [npn [sz Q1B 1] $ox $y]
    set ox [expr {[lindex [dict get $q1b box] 2] + $gap + 3.35}]
    set q2a [npn [sz Q2A 1] $ox $y]
    set ox [expr {[lindex [dict get $q2a box] 2] + $gap + 3.35}]
    set q2b [npn [sz Q2B 1] $ox $y]
    set left [lindex [dict get $q1a c] 0]
    set right [lindex [dict get $q2b c] 2]
    set q1right [lindex [dict get $q1b c] 2]
    # vout: collectors of Q1 up to Metal4, one bus over all four devices on Metal3 and Metal4
    foreach q [list $q1a $q1b] {
        lassign [dict get $q c] x1 y1 x2 y2
        rect m1 $x1 $y1 $x2 [expr {$y + 2.6}]
        stack 1 4 [expr {$x1 + 0.06}] [expr {$y + 1.1}] [expr {$x2 - 0.06}] [expr {$y + 2.54}]
    }
    rect m3 $left [expr {$y + 1.04}] $right [expr {$y + 2.6}]
    rect m4 $left [expr {$y + 1.04}] $q1right [expr {$y + 2.6}]
    # Q1 emitters to vss on Metal5, kept off the vout bus: the strip ends before Q2, and joins the
    # one of Q3 on the left, which carries it to the field
    foreach q [list $q1a $q1b] {
        lassign [dict get $q e] x1 y1 x2 y2
        stack 2 5 [expr {$x1 + 0.1}] [expr {$y - 0.7}] [expr {$x2 - 0.1}] [expr {$y + 0.45}]
    }
    rect m5 [expr {$left - 6}] [expr {$y - 1.2}] [expr {$q1right + 2}] [expr {$y + 0.6}]
    # Q2 emitters onto the vout plate (Metal3)
    foreach q [list $q2a $q2b] {
        lassign [dict get $q e] x1 y1 x2 y2
        stack 2 3 [expr {$x1 + 0.1}] [expr {$y - 0.7}] [expr {$x2 - 0.1}] [expr {$y + 0.68}]
        rect m3 $x1 [expr {$y - 0.76}] $x2 [expr {$y + 2.6}]
    }
    # Q2 collectors and bases: strips joined across the gap, and to each other on the right
    set bx [expr {$right + 0.6}]
    lassign [dict get $q2a c] x1 y1
    lassign [dict get $q2b c] - - x2 y2
    rect m1 $x1 $y1 [expr {$bx + 0.6}] $y2
    lassign [dict get $q2a b] x1 y1
    lassign [dict get $q2b b] - - x2 y2
    rect m1 $x1 $y1 [expr {$bx + 0.6}] $y2
    rect m1 $bx [expr {$y - 1.26}] [expr {$bx + 0.6}] [expr {$y + 1.46}]
    rect m1 $bx [expr {$y - 0.4}] [expr {$bx + 2.0}] [expr {$y + 0.6}]
    stack 1 2 [expr {$bx + 0.9}] [expr {$y - 0.34}] [expr {$bx + 1.94}] [expr {$y + 0.54}]
    # Q1 bases: strips joined and brought down to a Metal2 row under the devices
    lassign [dict get $q1a b] x1 y1
    lassign [dict get $q1b b] - - x2 y2
    rect m1 $x1 [expr {$y - 2.2}] $x2 $y2
    rect m1 $x1 [expr {$y - 2.2}] $x2 [expr {$y - 1.02}]
    rect m2 [expr {$x1 - 3.5}] [expr {$y - 2.2}] $x2 [expr {$y - 1.3}]
    rect via1 [expr {$x1 + 0.06}] [expr {$y - 2.14}] [expr {$x2 - 0.06}] [expr {$y - 1.36}]
    return [list \
        vout   [list 3 $left [expr {$y + 1.04}] $right [expr {$y + 2.6}]] \
        vbias  [list 2 [expr {$bx + 0.84}] [expr {$y - 0.4}] [expr {$bx + 2.0}] [expr {$y + 0.6}]] \
        base_q1 [list 2 [expr {$x1 - 3.5}] [expr {$y - 2.2}] $x2 [expr {$y - 1.3}]] \
        vss    [list 5 [expr {$left - 6}] [expr {$y - 1.2}] [expr {$q1right + 2}] [expr {$y + 0.6}]]]
}

# Q3 pair on Q1's base: collectors up to a Metal2 row that meets Q1's base row, emitters to a Metal5
# vss strip, bases down to a Metal2 row (base_q3). (x, y) is the origin of Q3A's first emitter.
proc group_q3 {x y top} {
    set q3a [npn [sz Q3A 1] $x $y]
    set ox [expr {[lindex [dict get $q3a box] 2] + 1.0 + 3.35}]
    set q3b [npn [sz Q3B 1] $ox $y]
    set left [lindex [dict get $q3a c] 0]
    set right [lindex [dict get $q3b c] 2]
    # collectors: Metal1 up, Metal2 up to the base row of Q1 (top)
    foreach q [list $q3a $q3b] {
        lassign [dict get $q c] x1 y1 x2 y2
        rect m1 $x1 $y1 $x2 [expr {$y + 2.6}]
        rect via1 [expr {$x1 + 0.06}] [expr {$y + 1.1}] [expr {$x2 - 0.06}] [expr {$y + 2.54}]
    }
    rect m2 [expr {$left - 3.5}] [expr {$y + 1.04}] $right $top
    # emitters to vss
    foreach q [list $q3a $q3b] {
        lassign [dict get $q e] x1 y1 x2 y2
        stack 2 5 [expr {$x1 + 0.1}] [expr {$y - 0.7}] [expr {$x2 - 0.1}] [expr {$y + 0.68}]
    }
    rect m5 [expr {$left - 6}] [expr {$y - 0.9}] [expr {$right + 4}] [expr {$y + 1.2}]
    # bases down to a Metal2 row
    lassign [dict get $q3a b] x1 y1
    lassign [dict get $q3b b] - - x2 y2
    rect m1 $x1 [expr {$y - 2.2}] $x2 $y2
    rect m2 $x1 [expr {$y - 2.2}] [expr {$x2 + 3.0}] [expr {$y - 1.3}]
    rect via1 [expr {$x1 + 0.06}] [expr {$y - 2.14}] [expr {$x2 - 0.06}] [expr {$y - 1.36}]
    return [list \
        base_q1 [list 2 [expr {$left - 3.5}] [expr {$y + 1.04}] $left $top] \
        base_q1 [list 2 [expr {$right - 4.0}] [expr {$y + 1.04}] $right $top] \
        base_q3 [list 2 $x1 [expr {$y - 2.2}] [expr {$x2 + 3.0}] [expr {$y - 1.3}]] \
        vss     [list 5 [expr {$left - 6}] [expr {$y - 0.9}] [expr {$right + 4}] [expr {$y + 1.2}]]]
}

# A row of columns, each an nmos under a pmos with their gates joined: the nmos drain side faces up,
# the pmos drain side down, onto a channel of Metal3 tracks between them. Columns are
#   {name pmos nmos gate pdrain ndrain psource}
# where a net is "" when it is not wired here (pdrain "" joins the pmos drain to the nmos drain).
# tracks: {net ...} from the bottom of the channel up. Returns pins and the rails.
proc mos_row {x yn_top columns tracks {gap 4.0}} {
    set pitch_t 1.0
    set ch_lo [expr {$yn_top + 1.45}]
    set yp_bot [expr {$ch_lo + [llength $tracks] * $pitch_t + 1.6}]
    set ty {}
    set i 0
    foreach net $tracks { dict set ty $net [expr {$ch_lo + 0.5 + $i * $pitch_t}]; incr i }
    set spans {}
    set x0 [expr {$x + 1.4}]
    set pins {}
    set ptop 0
    set nbot 1e9
    set cols {}
    foreach col $columns {
        lassign $col name pname nname gnet pdnet ndnet psnet
        lassign [dict get $::size $pname] pk pw pl png
        lassign [dict get $::size $nname] nk nw nl nng
        set pp [expr {$pl + 0.38}]
        set np [expr {$nl + 0.38}]
        set pwf [expr {$pw / double($png)}]
        set nwf [expr {$nw / double($nng)}]
        set p [mos $pk $pw $pl $png [expr {$x0 + $png / 2.0 * $pp}] [expr {$yp_bot + $pwf / 2.0}] -1]
        set n [mos $nk $nw $nl $nng [expr {$x0 + $nng / 2.0 * $np}] [expr {$yn_top - $nwf / 2.0}] 1]
        # gate connector, Metal2, left of the column
        set gx1 [expr {$x0 - 1.4}]
        set gx2 [expr {$x0 - 0.9}]
        rect m2 $gx1 [expr {$yn_top + 0.22 - 0.25}] $gx2 [expr {$yp_bot - 0.22 + 0.25}]
        dict lappend spans $gnet [list g $gx1 $gx2]
        # drain connector, Metal2, at the first strip
        set dx1 [expr {$x0 - 0.13}]
        set dx2 [expr {$x0 + 0.37}]
        set nd [dict get $n d]
        set pd [dict get $p d]
        if {$pdnet eq ""} {
            rect m2 $dx1 [lindex $nd 1] $dx2 [lindex $pd 3]
            dict lappend spans $ndnet [list d $dx1 $dx2]
        } else {
            set t [dict get $ty $ndnet]
            rect m2 $dx1 [lindex $nd 1] $dx2 [expr {$t + 0.25}]
            dict lappend spans $ndnet [list d $dx1 $dx2]
            lappend pins $pdnet [concat 2 $pd]
        }
        lappend pins $psnet [concat 2 [dict get $p s]]
        lappend pins vss [concat 2 [dict get $n s]]
        set ptop [expr {max($ptop, [lindex [dict get $p s] 3])}]
        set nbot [expr {min($nbot, [lindex [dict get $n s] 1])}]
        lappend cols [list $name $psnet [dict get $p s] [dict get $n s] [dict get $p box]]
        set wide [expr {max($png * $pp, $nng * $np)}]
        set x0 [expr {$x0 + $wide + 0.13 + $gap}]
    }
    set xend [expr {$x0 - $gap + 1.0}]
    # channel: one Metal3 track per net, from its first connector to its last, via2 at each
    set tracks_out {}
    foreach net $tracks {
        set t [dict get $ty $net]
        set xl 1e9
        set xr -1e9
        if {[dict exists $spans $net]} {
            foreach s [dict get $spans $net] {
                lassign $s kind x1 x2
                rect via2 [expr {$x1 + 0.05}] [expr {$t - 0.19}] [expr {$x2 - 0.05}] [expr {$t + 0.19}]
                set xl [expr {min($xl, $x1)}]
                set xr [expr {max($xr, $x2)}]
            }
        }
        dict set tracks_out $net [list $xl $t $xr]
    }
    return [dict create pins $pins tracks $tracks_out cols $cols ptop $ptop nbot $nbot xend $xend \
                yp_bot $yp_bot x0 $x]
}

# the track of a net in a row, drawn from xa to xb (Metal3, 0.5 um)
proc track {row net xa xb} {
    lassign [dict get [dict get $row tracks] $net] xl t xr
    set a [expr {min($xa, $xl)}]
    set b [expr {max($xb, $xr)}]
    rect m3 $a [expr {$t - 0.25}] $b [expr {$t + 0.25}]
    return $t
}

# Rails of a row: vss (Metal2 over a ptap strip) under the nmos, vdd (Metal2 over an ntap strip in
# the nwell) over the pmos whose source is vdd. The sources are joined to their rail with Metal2.
proc rails {row x1 x2 ybot ytop} {
    tap p $x1 [expr {$ybot - 1.2}] $x2 [expr {$ybot - 0.2}]
    rect m2 $x1 [expr {$ybot - 1.2}] $x2 [expr {$ybot - 0.2}]
    rect via1 [expr {$x1 + 0.1}] [expr {$ybot - 1.1}] [expr {$x2 - 0.1}] [expr {$ybot - 0.3}]
    foreach col [dict get $row cols] {
        lassign $col name psnet ps ns pbox
        lassign $ns a b c d
        rect m2 $a [expr {$ybot - 0.5}] $c $d
        if {$psnet eq "vdd"} {
            lassign $ps a b c d
            rect m2 $a $b $c [expr {$ytop + 0.5}]
        }
    }
    return [list $ybot $ytop]
}

# nwell over a region, with an ntap strip of Metal1 and Metal2 along its top
proc well {x1 y1 x2 y2} {
    rect nwell $x1 $y1 $x2 [expr {$y2 + 1.6}]
    tap n [expr {$x1 + 0.6}] [expr {$y2 + 0.1}] [expr {$x2 - 0.6}] [expr {$y2 + 1.1}]
    rect m2 [expr {$x1 + 0.6}] [expr {$y2 + 0.1}] [expr {$x2 - 0.6}] [expr {$y2 + 1.1}]
    rect via1 [expr {$x1 + 0.7}] [expr {$y2 + 0.2}] [expr {$x2 - 0.7}] [expr {$y2 + 1.0}]
    return [list [expr {$x1 + 0.6}] [expr {$y2 + 0.1}] [expr {$x2 - 0.6}] [expr {$y2 + 1.1}]]
}

# a net between a source bus at the top of one pmos and the drain bus under the next one, on Metal3
proc series_link {row from to} {
    foreach col [dict get $row cols] {
        if {[lindex $col 0] eq $from} { set a [lindex $col 2] }
    }
    foreach {net p} [dict get $row pins] {
        if {$net eq $to} { set b [lrange $p 1 end] }
    }
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set xv [expr {$ax2 + 1.5}]
    stack 2 3 [expr {$ax1 + 0.03}] [expr {$ay1 + 0.06}] [expr {$ax2 - 0.03}] [expr {$ay2 - 0.06}]
    rect m3 [expr {$ax2 - 0.51}] $ay1 [expr {$xv + 0.5}] $ay2
    rect m3 $xv $by1 [expr {$xv + 0.5}] $ay2
    rect m3 $xv $by1 [expr {$bx1 + 0.6}] $by2
    stack 2 3 [expr {$bx1 + 0.03}] [expr {$by1 + 0.06}] [expr {$bx1 + 0.45}] [expr {$by2 - 0.06}]
}

# The last driver: NOR(cut, hold) -> on -> inverter B -> kick (to CKICK);
# NOR(cut, hold) -> switch_n -> inverter C -> off -> inverter E -> charge (to CON),
# and off -> MON/MOFF -> base_q1. (x, y): the left end and the top of the nmos row.
proc group_driver {x y} {
    set cols {
        {A1 MPA  MNA  cut      ""      on       on_mid}
        {A2 MPA2 MNA2 hold     on_mid  on       vdd}
        {N1 MPN2 MNN1 cut      ""      switch_n nor_mid}
        {N2 MPN1 MNN2 hold     nor_mid switch_n vdd}
        {B  MPB  MNB  on       ""      kick     vdd}
        {C  MPC  MNC  switch_n ""      off      vdd}
        {E  MPE  MNE  off      ""      charge   vdd}
    }
    set tracks {cut hold on switch_n off charge kick base_q1}
    set row [mos_row $x $y $cols $tracks]
    # MON and MOFF, apart: MON sits in an nwell of its own, tied to vref_q1
    set xon [expr {[dict get $row xend] + 5.0}]
    set on [mos_row $xon $y {{ON MON MOFF off "" base_q1 vref_q1}} $tracks]
    set xr [dict get $on xend]
    set ybot [expr {min([dict get $row nbot], [dict get $on nbot]) - 1.5}]
    set ytop [expr {max([dict get $row ptop], [dict get $on ptop]) + 1.5}]
    rails $row [expr {$x - 1.0}] $xr $ybot $ytop
    rails $on $xon $xr $ybot $ytop
    # the vdd well over the pmos row and the vref_q1 well over MON
    set yw [expr {[dict get $row yp_bot] - 0.6}]
    set vdd [well [expr {$x - 1.0}] $yw [expr {$xon - 3.0}] $ytop]
    set vref [well [expr {$xon - 1.2}] $yw [expr {$xr + 0.6}] $ytop]
    foreach col [dict get $on cols] {
        lassign [lindex $col 2] a b c d
        rect m2 $a $b $c [expr {$ytop + 0.5}]
    }
    series_link $row A1 on_mid
    series_link $row N1 nor_mid
    # channel tracks: inputs reach out to the left, outputs to the right
    set xl [expr {$x - 2.0}]
    set xout [expr {$xr + 3.0}]
    foreach net {cut hold} { track $row $net $xl 0 }
    foreach net {on switch_n} { track $row $net 1e9 -1e9 }
    set toff [track $row off 1e9 -1e9]
    track $on off [lindex [dict get [dict get $row tracks] off] 0] 0
    set tcharge [track $row charge 1e9 $xout]
    set tkick [track $row kick 1e9 $xout]
    set tbase [track $on base_q1 1e9 $xout]
    set pins {}
    foreach net {cut hold} {
        set t [lindex [dict get [dict get $row tracks] $net] 1]
        lappend pins $net [list 3 $xl [expr {$t - 0.25}] [expr {$xl + 1.0}] [expr {$t + 0.25}]]
    }
    foreach {net t} [list charge $tcharge kick $tkick base_q1 $tbase] {
        lappend pins $net [list 3 [expr {$xout - 1.0}] [expr {$t - 0.25}] $xout [expr {$t + 0.25}]]
    }
    lappend pins vdd [concat 2 $vdd] vref_q1 [concat 2 $vref] \
        vss [list 2 [expr {$x - 1.0}] [expr {$ybot - 1.2}] $xr [expr {$ybot - 0.2}]]
    return $pins
}

# The bleed sink: hold -> MINP/MINN -> hold_n -> MBP/MBN -> bleed_base -> QBA, QBB (collectors on
# vcc) -> bleed_emitter -> RBE -> vss. (x, y): the left end and the top of the nmos row.
proc group_bleed {x y} {
    set tracks {hold hold_n bleed_base}
    set row [mos_row $x $y {{IN MINP MINN hold "" hold_n vdd}} $tracks]
    set xbl [expr {[dict get $row xend] + 5.0}]
    set bl [mos_row $xbl $y {{BL MBP MBN hold_n "" bleed_base vref_q1}} $tracks]
    set xr [dict get $bl xend]
    set ybot [expr {min([dict get $row nbot], [dict get $bl nbot]) - 1.5}]
    set ytop [expr {max([dict get $row ptop], [dict get $bl ptop]) + 1.5}]
    rails $row [expr {$x - 1.0}] $xr $ybot $ytop
    rails $bl $xbl $xr $ybot $ytop
    set yw [expr {[dict get $row yp_bot] - 0.6}]
    set vdd [well [expr {$x - 1.0}] $yw [expr {$xbl - 3.0}] $ytop]
    set vref [well [expr {$xbl - 1.2}] $yw [expr {$xr + 0.6}] $ytop]
    foreach col [dict get $bl cols] {
        lassign [lindex $col 2] a b c d
        rect m2 $a $b $c [expr {$ytop + 0.5}]
    }
    set xl [expr {$x - 2.0}]
    track $row hold $xl 0
    track $row hold_n 1e9 -1e9
    track $bl hold_n [lindex [dict get [dict get $row tracks] hold_n] 0] 0
    set tb [track $bl bleed_base 1e9 [expr {$xr + 3.0}]]
    # QBA and QBB to the right, bases on bleed_base, emitters on RBE
    set ox [expr {$xr + 10.0}]
    set oy [expr {$ybot + 4.0}]
    set qa [npn [sz QBA 1] $ox $oy]
    set qb [npn [sz QBB 1] [expr {[lindex [dict get $qa box] 2] + 1.0 + 3.35}] $oy]
    lassign [dict get $qa b] x1 y1
    lassign [dict get $qb b] - - x2 y2
    rect m1 $x1 [expr {$oy - 2.2}] $x2 $y2
    rect m2 [expr {$x1 - 7.0}] [expr {$oy - 2.2}] $x2 [expr {$oy - 1.3}]
    rect via1 [expr {$x1 + 0.06}] [expr {$oy - 2.14}] [expr {$x2 - 0.06}] [expr {$oy - 1.36}]
    # bleed_base track down to the base row
    set xb [expr {$xr + 2.5}]
    rect m3 $xb [expr {$oy - 2.2}] [expr {$xb + 0.5}] [expr {$tb + 0.25}]
    rect m3 $xb [expr {$oy - 2.2}] [expr {$x1 - 6.0}] [expr {$oy - 1.3}]
    stack 2 3 [expr {$x1 - 6.8}] [expr {$oy - 2.14}] [expr {$x1 - 6.1}] [expr {$oy - 1.36}]
    # collectors up to a Metal2 row on vcc
    foreach q [list $qa $qb] {
        lassign [dict get $q c] cx1 cy1 cx2 cy2
        rect m1 $cx1 $cy1 $cx2 [expr {$oy + 2.6}]
        rect via1 [expr {$cx1 + 0.06}] [expr {$oy + 1.1}] [expr {$cx2 - 0.06}] [expr {$oy + 2.54}]
    }
    set cl [lindex [dict get $qa c] 0]
    set cr [lindex [dict get $qb c] 2]
    rect m2 $cl [expr {$oy + 1.04}] $cr [expr {$oy + 2.6}]
    # emitters to Metal3, joined, then down to RBE under the devices
    foreach q [list $qa $qb] {
        lassign [dict get $q e] ex1 ey1 ex2 ey2
        stack 2 3 [expr {$ex1 + 0.1}] [expr {$oy - 0.7}] [expr {$ex2 - 0.1}] [expr {$oy + 0.68}]
    }
    rect m3 $cl [expr {$oy - 0.76}] [expr {$cr + 4.0}] [expr {$oy + 0.74}]
    set rw [sz RBE 1]
    set rx [expr {$cr + 4.0 - $rw / 2.0 - 0.5}]
    set ry [expr {$oy - 9.0}]
    set r [rppd $rw [sz RBE 2] $rx $ry]
    lassign [dict get $r a] ax1 ay1 ax2 ay2
    rect m3 [expr {$cr + 2.5}] $ay1 [expr {$cr + 4.0}] [expr {$oy + 0.74}]
    stack 2 3 [expr {$ax2 - 1.4}] [expr {$ay1 + 0.06}] [expr {$ax2 - 0.06}] [expr {$ay2 - 0.06}]
    lassign [dict get $r b] bx1 by1 bx2 by2
    stack 2 5 [expr {$bx1 + 0.5}] [expr {$by1 + 0.06}] [expr {$bx2 - 0.5}] [expr {$by2 - 0.06}]
    rect m5 [expr {$bx1}] [expr {$by1 - 1.0}] [expr {$bx2}] [expr {$by2}]
    return [list \
        hold [list 3 $xl [expr {[lindex [dict get [dict get $row tracks] hold] 1] - 0.25}] [expr {$xl + 1.0}] [expr {[lindex [dict get [dict get $row tracks] hold] 1] + 0.25}]] \
        vdd [concat 2 $vdd] vref_q1 [concat 2 $vref] \
        vss [list 2 [expr {$x - 1.0}] [expr {$ybot - 1.2}] $xr [expr {$ybot - 0.2}]] \
        vss [list 5 $bx1 [expr {$by1 - 1.0}] $bx2 $by2] \
        vcc [list 2 $cl [expr {$oy + 1.04}] $cr [expr {$oy + 2.6}]]]
}

# cols x rows cap_cmim units of side a in the slots of the cap field from slot (c, r) of the field at
# (fx, fy): top plates joined by TopMetal1 straps, bottom plates by one Metal5 sheet over the units.
# Returns the sheet and the top plates' box.
proc cap_array {a cols rows fx fy c r} {
    set p $::cap_pitch
    set units {}
    for {set j 0} {$j < $rows} {incr j} {
        for {set i 0} {$i < $cols} {incr i} {
            lappend units [cmim $a [expr {$fx + ($c + $i + 0.5) * $p}] [expr {$fy + ($r + $j + 0.5) * $p}]]
        }
    }
    set x1 [expr {$fx + $c * $p + $p / 2.0}]
    set y1 [expr {$fy + $r * $p + $p / 2.0}]
    set x2 [expr {$x1 + ($cols - 1) * $p}]
    set y2 [expr {$y1 + ($rows - 1) * $p}]
    set h [expr {$a / 2.0 + 0.6}]
    rect m5 [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    if {$cols > 1} { rect m6 $x1 [expr {$y1 - 5}] $x2 [expr {$y2 + 5}] }
    if {$rows > 1} { rect m6 [expr {$x1 - 5}] $y1 [expr {$x2 + 5}] $y2 }
    set t [expr {$a / 2.0 - 0.2}]
    return [dict create sheet [list [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]] \
                top [list [expr {$x1 - $t}] [expr {$y1 - $t}] [expr {$x2 + $t}] [expr {$y2 + $t}]]]
}

# a TopMetal2 pad with TopVia2 onto a TopMetal1 plate, at (x, y)
proc tv2 {x y} {
    rect via6 [expr {$x - 1.5}] [expr {$y - 1.5}] [expr {$x + 1.5}] [expr {$y + 1.5}]
    rect m7 [expr {$x - 1.5}] [expr {$y - 1.5}] [expr {$x + 1.5}] [expr {$y + 1.5}]
    rect m6 [expr {$x - 1.5}] [expr {$y - 1.5}] [expr {$x + 1.5}] [expr {$y + 1.5}]
}

# The decoupling bank: CBANK (30 units) behind RBANK (8 rppd in parallel) from vcc, with room for
# more units in the last column; CREF on vref_q1 and CQ3 on vq3 in the row above. (x, y) is the
# lower left corner of the cap field; RBANK sits left of it at (rx, ry).
proc group_bank {x y rx ry} {
    set bank [cap_array [sz CBANK 1] 6 [expr {[sz CBANK 2] / 6}] $x $y 0 0]
    set ref [cap_array [sz CREF 1] [sz CREF 2] 1 $x $y 0 5]
    set q3 [cap_array [sz CQ3 1] [sz CQ3 2] 1 $x $y [sz CREF 2] 5]
    # bottom plates are one vss sheet
    set p $::cap_pitch
    rect m5 [expr {$x + 0.4}] [expr {$y + 5 * $p - 1.0}] [expr {$x + 6 * $p - 0.4}] [expr {$y + 5 * $p + 1.0}]
    rect m5 [expr {$x + 4 * $p - 1.0}] [expr {$y + 5 * $p + 0.4}] [expr {$x + 4 * $p + 1.0}] [expr {$y + 6 * $p - 0.4}]
    # RBANK: 8 resistors stacked, vcc at their tops, vcc_bank at their bottoms
    set n [sz RBANK 3]
    set w [sz RBANK 1]
    set l [sz RBANK 2]
    set step 4.0
    set tops {}
    set bots {}
    for {set i 0} {$i < $n} {incr i} {
        set r [rppd $w $l $rx [expr {$ry + $i * $step}]]
        lappend tops [dict get $r a]
        lappend bots [dict get $r b]
    }
    # tops (vcc) joined on Metal3 at the left, bottoms (vcc_bank) on Metal4 at the right
    set xl [expr {$rx - $w / 2.0}]
    set xr [expr {$rx + $w / 2.0}]
    foreach a $tops b $bots {
        lassign $a x1 y1 x2 y2
        stack 2 3 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x1 + 8.0}] [expr {$y2 - 0.06}]
        lassign $b x1 y1 x2 y2
        stack 2 4 [expr {$x2 - 8.0}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    }
    set ytop [expr {[lindex [lindex $tops end] 3] + 0.5}]
    set ybot [expr {[lindex [lindex $bots 0] 1] - 0.5}]
    rect m3 [expr {$xl - 3.0}] $ybot [expr {$xl + 8.0}] $ytop
    rect m3 [expr {$xl - 3.0}] $ybot [expr {$xl}] $ytop
    rect m4 [expr {$xr - 8.0}] $ybot [expr {$xr + 3.0}] $ytop
    # vcc_bank up from the Metal4 column to TopMetal1, onto the bank's plates
    set ym [expr {($ybot + $ytop) / 2.0}]
    stack 4 6 [expr {$xr + 0.5}] [expr {$ym - 3.0}] [expr {$xr + 2.5}] [expr {$ym + 3.0}]
    lassign [dict get $bank top] tx1
    rect m6 [expr {$xr + 0.5}] [expr {$ym - 4.0}] [expr {$tx1 + 5.0}] [expr {$ym + 4.0}]
    return [list \
        vcc [list 3 [expr {$xl - 3.0}] $ybot $xl $ytop] \
        vref_q1 [concat 6 [dict get $ref top]] \
        vq3 [concat 6 [dict get $q3 top]] \
        vss [concat 5 [dict get $bank sheet]]]
}

# de-Q networks: CCOIL on vcc_coil, CDD behind RDD from vdd, CBD behind RBD from vbias (bottom plates
# on vcc), CBL from vbias to vcc. (x, y): the lower left corner of their two rows of the cap field;
# RDD and RBD sit left of the field at (rx, ry).
proc group_deq {x y rx ry} {
    set p $::cap_pitch
    set coil [cap_array [sz CCOIL 1] 1 1 $x $y 0 1]
    set dd [cap_array [sz CDD 1] [sz CDD 2] 1 $x $y 1 1]
    set bd [cap_array [sz CBD 1] [sz CBD 2] 1 $x $y 3 1]
    set bl [cap_array [sz CBL 1] 1 1 $x $y 6 0]
    # vss sheet of CCOIL and CDD, joined to the one below; vcc sheet of CBD and CBL
    rect m5 [expr {$x + 0.4}] [expr {$y + $p - 1.0}] [expr {$x + 3 * $p - 0.4}] [expr {$y + $p + 1.0}]
    rect m5 [expr {$x + $p - 1.0}] [expr {$y + $p + 0.4}] [expr {$x + $p + 1.0}] [expr {$y + 2 * $p - 0.4}]
    rect m5 [expr {$x + 6.5 * $p - 20}] [expr {$y + 0.5 * $p}] [expr {$x + 6.5 * $p + 20}] [expr {$y + 1.5 * $p}]
    # RDD and RBD, ends on Metal2
    set rdd [rppd [sz RDD 1] [sz RDD 2] $rx $ry]
    set rbd [rppd [sz RBD 1] [sz RBD 2] $rx [expr {$ry + 8.0}]]
    set pins {}
    lappend pins vdd [concat 2 [dict get $rdd b]] vdd_deq [concat 2 [dict get $rdd a]]
    lappend pins vbias [concat 2 [dict get $rbd b]] vbias_deq [concat 2 [dict get $rbd a]]
    lappend pins vcc_coil [concat 6 [dict get $coil top]] vdd_deq [concat 6 [dict get $dd top]]
    lappend pins vbias_deq [concat 6 [dict get $bd top]] vbias [concat 6 [dict get $bl top]]
    lappend pins vss [concat 5 [dict get $coil sheet]] vcc [concat 5 [dict get $bd sheet]]
    return $pins
}

# ------------------------------------------------------------------------------------------------
# The core: groups, the nets between them, ports
# ------------------------------------------------------------------------------------------------

# the box of a group's pin for a net (the n-th one of that net)
proc pinbox {pins net {n 0}} {
    set found {}
    foreach {name p} $pins { if {$name eq $net} { lappend found $p } }
    return [lindex $found $n]
}

proc build {} {
    set ::top nlqsi_core
    load $::top
    drc off
    set pq [group_q1q2 {*}[org q1q2]]
    lassign [org q1q2] qx qy
    set p3 [group_q3 {*}[org q3] [expr {$qy - 1.3}]]
    set pd [group_driver {*}[org driver]]
    set pb [group_bleed {*}[org bleed]]
    lassign [org bank] fx fy
    set pk [group_bank $fx $fy 110 200]
    set pq3 [lindex [org q3] 1]
    set pe [group_deq {*}[org deq] 110 375]
    set edge [expr {$fx + 2.0}]

    # vss: each group's Metal5 strip runs right onto the bottom plates of the cap field
    lassign [pinbox $p3 vss] - x1 y1 x2 y2
    rect m5 $x1 $y1 $edge $y2
    lassign [pinbox $p3 vss] - x1 y1 x2 y2
    lassign [pinbox $pq vss] - - - - y4
    rect m5 $x1 $y1 [expr {$x1 + 3.0}] $y4
    lassign [pinbox $pd vss] - x1 y1 x2 y2
    stack 2 5 [expr {$x2 - 3.0}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    rect m5 [expr {$x2 - 3.0}] [expr {$y1 - 0.6}] $edge [expr {$y2 + 0.6}]
    lassign [pinbox $pb vss 0] - x1 y1 x2 y2
    lassign [pinbox $pb vss 1] - bx1 by1 bx2 by2
    stack 2 5 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x1 + 2.0}] [expr {$y2 - 0.06}]
    rect m5 [expr {$x1 - 0.5}] $by1 [expr {$x1 + 2.0}] [expr {$y2 + 0.12}]
    rect m5 [expr {$x1 - 0.5}] $by1 $edge $by2
    port_label vss 5 [expr {$x1 + 1.0}] [expr {($by1 + $by2) / 2.0}]

    # base_q1: driver output up to the plate between Q3 and Q1, and onto CON's bottom plate;
    # charge onto CON's top plate; kick onto CKICK's top plate, CKICK's bottom plate on base_q3
    lassign [pinbox $pd base_q1] - x1 y1 x2 y2
    set xb [expr {$x2 + 3.5}]
    rect m3 $x1 $y1 [expr {$xb + 1.0}] $y2
    rect m3 $xb $y1 [expr {$xb + 1.0}] [expr {$pq3 + 8.0}]
    lassign [pinbox $p3 base_q1] - - - - ytop
    set xp [lindex [pinbox $p3 base_q1 1] 1]
    rect m3 $xp [expr {$pq3 + 4.0}] [expr {$xb + 1.0}] [expr {$pq3 + 8.0}]
    stack 2 3 [expr {$xp + 0.1}] [expr {$pq3 + 4.1}] [expr {$xp + 3.0}] [expr {$pq3 + 7.9}]
    set con [cmim [sz CON 1] [expr {$x2 + 13.0}] [expr {$y1 - 11.0}]]
    rect m3 $xb $y1 [expr {$x2 + 9.0}] $y2
    stack 3 5 [expr {$x2 + 7.5}] [expr {$y1 + 0.06}] [expr {$x2 + 9.0}] [expr {$y2 - 0.06}]
    lassign [dict get $con bottom] cx1 cy1 cx2 cy2
    rect m5 [expr {$x2 + 7.4}] [expr {$cy2 - 0.5}] [expr {$x2 + 9.1}] [expr {$y2 + 0.12}]
    lassign [pinbox $pd charge] - x1 y1 x2 y2
    stack 3 6 [expr {$x2 + 0.6}] [expr {$y1 - 0.2}] [expr {$x2 + 2.6}] [expr {$y2 + 0.2}]
    rect m3 $x2 $y1 [expr {$x2 + 1.0}] $y2
    lassign [dict get $con top] tx1 ty1 tx2 ty2
    rect m6 [expr {$x2 + 0.6}] [expr {$y1 - 1.0}] [expr {$tx1 + 2.0}] [expr {$y2 + 1.0}]
    rect m6 [expr {$tx1 + 0.0}] [expr {$ty2 - 2.0}] [expr {$tx1 + 2.0}] [expr {$y2 + 1.0}]
    lassign [pinbox $pd kick] - x1 y1 x2 y2
    stack 3 4 [expr {$x2 - 1.0}] [expr {$y1 + 0.02}] [expr {$x2 - 0.1}] [expr {$y2 - 0.02}]
    set kx [expr {$x2 - 1.0}]
    set ky [expr {$pq3 - 18.0}]
    rect m4 $kx $y1 [expr {$kx + 1.0}] $ky
    stack 4 6 $kx [expr {$ky - 1.0}] [expr {$kx + 1.0}] $ky
    set ck [cmim [sz CKICK 1] [expr {$kx + 11.0}] $ky]
    rect m6 $kx [expr {$ky - 1.0}] [expr {$kx + 8.0}] [expr {$ky + 1.0}]
    lassign [pinbox $p3 base_q3] - x1 y1 x2 y2
    lassign [dict get $ck bottom] cx1 cy1 cx2 cy2
    set bx [expr {$cx1 + 4.0}]
    rect m2 $x2 $y1 [expr {$bx + 2.0}] $y2
    stack 2 5 [expr {$bx + 0.1}] [expr {$y1 + 0.06}] [expr {$bx + 1.9}] [expr {$y2 - 0.06}]
    rect m5 $bx [expr {$cy2 - 0.5}] [expr {$bx + 2.0}] [expr {$y2 + 0.12}]
    # RQ3 from base_q3 down to vq3
    set rq [rppd [sz RQ3 1] [sz RQ3 2] [expr {$cx1 - 5.0}] [expr {$y1 - 5.0}]]
    lassign [dict get $rq a] ax1 ay1 ax2 ay2
    rect m2 $ax1 $ay1 $ax2 $y2
    lassign [dict get $rq b] ax1 ay1 ax2 ay2
    set vq3y [expr {$ay1 - 2.0}]
    rect m2 $ax1 $vq3y $ax2 $ay2
    stack 2 7 [expr {$ax1 - 1.0}] [expr {$vq3y - 1.0}] [expr {$ax2 + 1.0}] [expr {$vq3y + 0.9}]
    set vq3x [expr {$fx - 23.0}]
    rect m7 [expr {$ax1 - 1.5}] [expr {$vq3y - 1.5}] [expr {$vq3x + 2.0}] [expr {$vq3y + 0.5}]
    lassign [pinbox $pk vq3] - tx1 ty1 tx2 ty2
    set vq3t [expr {$ty1 + 15.0}]
    rect m7 $vq3x [expr {$vq3t - 1.0}] [expr {$vq3x + 2.0}] [expr {$vq3y + 0.5}]
    rect m7 $vq3x [expr {$vq3t - 1.0}] [expr {$tx1 + 30.0}] [expr {$vq3t + 1.0}]
    tv2 [expr {$tx1 + 28.0}] $vq3t
    port_label vq3 7 [expr {$vq3x + 1.0}] [expr {$vq3t + 10.0}]

    # vbias: Q2's collectors and bases, RBD and CBL, on TopMetal2
    lassign [pinbox $pq vbias] - x1 y1 x2 y2
    set vby [expr {$pq3 + 4.5}]
    rect m2 $x1 [expr {$vby - 1.0}] $x2 $y2
    stack 2 7 [expr {$x1 + 0.1}] [expr {$vby - 0.9}] [expr {$x2 - 0.1}] [expr {$vby + 0.9}]
    set vbx [expr {$fx - 17.0}]
    rect m7 $x1 [expr {$vby - 1.5}] [expr {$vbx + 2.0}] [expr {$vby + 1.5}]
    lassign [pinbox $pe vbias 1] - tx1 ty1 tx2 ty2
    set vbt [expr {$ty1 + 15.0}]
    rect m7 $vbx $vbt [expr {$vbx + 2.0}] [expr {$vby + 1.5}]
    rect m7 $vbx [expr {$vbt - 1.0}] [expr {($tx1 + $tx2) / 2.0 + 1.5}] [expr {$vbt + 1.0}]
    tv2 [expr {($tx1 + $tx2) / 2.0}] $vbt
    lassign [pinbox $pe vbias 0] - x1 y1 x2 y2
    rect m2 $x2 $y1 [expr {$vbx + 2.0}] $y2
    stack 2 7 [expr {$vbx + 0.1}] [expr {$y1 + 0.06}] [expr {$vbx + 1.9}] [expr {$y2 - 0.06}]
    port_label vbias 7 [expr {$vbx + 1.0}] [expr {$vbt + 10.0}]
    # vbias_deq and vdd_deq: RBD and RDD to their caps on TopMetal2
    foreach {net cap} {vbias_deq 1 vdd_deq 1} {
        lassign [pinbox $pe $net 0] - x1 y1 x2 y2
        lassign [pinbox $pe $net $cap] - tx1 ty1 tx2 ty2
        set sx [expr {$fx - 9.0}]
        rect m2 $x2 $y1 [expr {$sx + 2.5}] $y2
        stack 2 7 [expr {$sx + 0.1}] [expr {$y1 + 0.06}] [expr {$sx + 2.4}] [expr {$y2 - 0.06}]
        set ym [expr {($y1 + $y2) / 2.0}]
        rect m7 $sx [expr {$ym - 1.5}] [expr {$tx1 + 30.0}] [expr {$ym + 1.5}]
        tv2 [expr {$tx1 + 28.0}] $ym
    }

    # vdd: the driver's and the bleed's wells joined on the left, and RDD
    lassign [pinbox $pd vdd] - x1 y1 x2 y2
    lassign [pinbox $pb vdd] - bx1 by1 bx2 by2
    set vx [expr {$x1 - 6.0}]
    rect m2 $vx $y1 $x1 $y2
    rect m2 $vx $by1 $bx1 $by2
    stack 2 4 [expr {$vx + 0.06}] [expr {$y1 + 0.06}] [expr {$vx + 1.0}] [expr {$y2 - 0.06}]
    stack 2 4 [expr {$vx + 0.06}] [expr {$by1 + 0.06}] [expr {$vx + 1.0}] [expr {$by2 - 0.06}]
    rect m4 $vx $by1 [expr {$vx + 1.06}] $y2
    port_label vdd 2 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    lassign [pinbox $pe vdd] - rx1 ry1 rx2 ry2
    set yv [expr {$y2 + 1.2}]
    rect m2 [expr {$x2 - 1.0}] $y1 $x2 [expr {$yv + 0.6}]
    rect m2 [expr {$x2 - 1.0}] $yv $rx1 [expr {$yv + 0.6}]
    rect m2 $rx1 $yv [expr {$rx1 + 1.0}] $ry2

    # hold: the driver's and the bleed's, on Metal4 at the far left; cut and hold are ports
    lassign [pinbox $pd hold] - x1 y1 x2 y2
    lassign [pinbox $pb hold] - bx1 by1 bx2 by2
    set hx [expr {$x1 - 3.0}]
    rect m3 $hx $y1 $x2 $y2
    rect m3 $hx $by1 $bx2 $by2
    stack 3 4 [expr {$hx + 0.06}] [expr {$y1 + 0.02}] [expr {$hx + 1.0}] [expr {$y2 - 0.02}]
    stack 3 4 [expr {$hx + 0.06}] [expr {$by1 + 0.02}] [expr {$hx + 1.0}] [expr {$by2 - 0.02}]
    rect m4 $hx $by1 [expr {$hx + 1.06}] $y2
    port_label hold 3 [expr {$x1 + 0.5}] [expr {($y1 + $y2) / 2.0}]
    lassign [pinbox $pd cut] - x1 y1 x2 y2
    port_label cut 3 [expr {$x1 + 0.5}] [expr {($y1 + $y2) / 2.0}]

    # vref_q1: the two wells and CREF, on TopMetal1
    lassign [pinbox $pd vref_q1] - x1 y1 x2 y2
    set ry [expr {$y1 - 4.0}]
    stack 2 6 [expr {$x2 - 2.0}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    rect m6 [expr {$x2 - 2.4}] $ry [expr {$x2 + 0.2}] [expr {$y2 + 0.5}]
    lassign [pinbox $pk vref_q1] - tx1 ty1 tx2 ty2
    set rx [expr {$tx1 - 8.0}]
    rect m6 [expr {$x2 - 2.4}] [expr {$ry - 1.0}] [expr {$rx + 2.0}] [expr {$ry + 1.0}]
    rect m6 $rx [expr {$ty2 - 20.0}] [expr {$rx + 2.0}] [expr {$ry + 1.0}]
    rect m6 $rx [expr {$ty2 - 20.0}] [expr {$tx1 + 2.0}] [expr {$ty2 - 16.0}]
    port_label vref_q1 6 [expr {$rx + 1.0}] [expr {$ry - 5.0}]
    lassign [pinbox $pb vref_q1] - bx1 by1 bx2 by2
    stack 2 6 [expr {$bx2 - 2.0}] [expr {$by1 + 0.06}] [expr {$bx2 - 0.06}] [expr {$by2 - 0.06}]
    rect m6 [expr {$bx2 - 2.4}] [expr {$by1 - 0.5}] [expr {$bx2 + 0.2}] [expr {$ry + 1.0}]
    rect m6 [expr {$bx2 - 2.4}] [expr {$ry - 1.0}] [expr {$x2 + 0.2}] [expr {$ry + 1.0}]

    # vcc: the bleed's collectors and RBANK, on Metal4, and under the field to CBD and CBL
    lassign [pinbox $pb vcc] - x1 y1 x2 y2
    lassign [pinbox $pk vcc] - rx1 ry1 rx2 ry2
    stack 2 4 [expr {$x2 - 3.0}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    set cx [expr {$rx1 - 2.0}]
    rect m4 [expr {$x2 - 3.0}] $y1 [expr {$cx + 1.0}] $y2
    stack 3 4 $rx1 [expr {$ry2 - 3.0}] $rx2 $ry2
    rect m4 $cx [expr {$ry2 - 3.0}] [expr {$rx2}] $ry2
    set p $::cap_pitch
    set vy [expr {$fy + 6 * $p}]
    rect m4 $cx [expr {$ry2 - 3.0}] [expr {$cx + 1.0}] [expr {$vy + 1.0}]
    set vxe [expr {$fx + 6.5 * $p}]
    rect m4 $cx [expr {$vy - 1.0}] [expr {$vxe + 1.0}] [expr {$vy + 1.0}]
    stack 4 5 [expr {$vxe - 1.0}] [expr {$vy - 0.9}] [expr {$vxe + 1.0}] [expr {$vy + 0.9}]
    port_label vcc 4 [expr {$cx + 0.5}] [expr {$vy - 20.0}]

    # vout and vcc_coil
    lassign [pinbox $pq vout] - x1 y1 x2 y2
    port_label vout 3 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    lassign [pinbox $pe vcc_coil] - x1 y1 x2 y2
    port_label vcc_coil 6 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

# ------------------------------------------------------------------------------------------------
# Run: draw, write the GDS, and add EXTBlock (111/0) over the rppd resistors, which Magic leaves out
# ------------------------------------------------------------------------------------------------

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
