# Shared amplifier layout

# Every device terminal is strapped on Metal3 over the device and taken up on a
# Metal4 stub to a Metal3 track in the channel above its row. Nets that reach more
# than one channel join on Metal4 trunks right of the rows.

set track_pitch 0.6
set device_gap 0.6
set stubs {}
set ring_risers {}
set rows {}

# paint one rectangle
proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# paint a 0.2 um via square
proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# make one device cell per size
proc device_cell {kind w l nf} {
    set name [string map {. p} "amp_${kind}_w${w}_l${l}_f${nf}"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name
        box values 0 0 0 0
        set common [dict create w $w l $l nf $nf guard 0 topc 1 botc 1 doports 0]
        if {$kind eq "n"} {
            sg13g2::sg13_hv_nmos_draw [dict merge [sg13g2::sg13_hv_nmos_defaults] $common]
        } else {
            sg13g2::sg13_hv_pmos_draw [dict merge [sg13g2::sg13_hv_pmos_defaults] $common]
        }
        save $name
        load amp
    }
    return $name
}

# strap a terminal on Metal3 and leave a stub
proc strap {net xs y} {
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    if {$x1 - $x0 < 0.6} {
        set xm [expr {($x0 + $x1) / 2.0}]
        set x0 [expr {$xm - 0.3}]
        set x1 [expr {$xm + 0.3}]
    }
    rect metal3 $x0 [expr {$y - 0.12}] $x1 [expr {$y + 0.12}]
    foreach x $xs {
        via via2 $x $y
    }
    lappend ::stubs [list $net [lindex $xs 0] $y]
}

# place one MOS device with its left diffusion edge at x
proc device {name kind w l nf d g s x yc} {
    set ::device_name $name
    set cell [device_cell $kind $w $l $nf]
    set pitch [expr {$l + 0.38}]
    set half [expr {$nf * $pitch / 2.0}]
    set xc [expr {$x + $half + 0.15}]
    box values $xc $yc $xc $yc
    getcell $cell child 0 0

    set drains {}
    set sources {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$xc - $half + $k * $pitch}]
        if {$k % 2 == 0} {lappend drains $xs} else {lappend sources $xs}
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [expr {$xc - $half + ($i + 0.5) * $pitch}]
    }

    # widen the gate pads to the Metal2 minimum area
    set pad [expr {($l - 0.22) / 2.0}]
    set ypad [expr {$w / 2.0 + 0.22}]
    foreach xg $gates {
        rect metal2 [expr {$xg - $pad}] [expr {$yc + $ypad}] [expr {$xg + $pad}] [expr {$yc + $ypad + 0.6}]
        rect metal2 [expr {$xg - $pad}] [expr {$yc - $ypad - 0.6}] [expr {$xg + $pad}] [expr {$yc - $ypad}]
    }

    set offset [expr {max(0.25, min($w / 4.0, 1.0))}]
    strap $d $drains [expr {$yc + $offset}]
    strap $s $sources [expr {$yc - $offset}]
    strap $g $gates [expr {$yc + $w / 2.0 + 0.22}]
    return [expr {$x + 2 * $half + 0.3 + $::device_gap}]
}

# draw a tap strip with its contact
proc tap_strip {kind x0 x1 y} {
    if {$kind eq "n"} {
        rect hvpsd $x0 $y $x1 [expr {$y + 0.5}]
        rect hvpsc [expr {$x0 + 0.1}] [expr {$y + 0.1}] [expr {$x1 - 0.1}] [expr {$y + 0.4}]
        rect metal1 [expr {$x0 + 0.05}] [expr {$y + 0.1}] [expr {$x1 - 0.05}] [expr {$y + 0.4}]
    } else {
        rect hvnsd $x0 $y $x1 [expr {$y + 0.5}]
        rect hvnsc [expr {$x0 + 0.1}] [expr {$y + 0.1}] [expr {$x1 - 0.1}] [expr {$y + 0.4}]
        rect metal1 [expr {$x0 + 0.05}] [expr {$y + 0.1}] [expr {$x1 - 0.05}] [expr {$y + 0.4}]
    }
}

# interleave two devices as ABBA three times
proc abba {a b} {
    set out {}
    foreach letter [split [string repeat ABBA 3] ""] {
        lappend out [expr {$letter eq "A" ? $a : $b}]
    }
    return $out
}

# draw one row of MOS devices between two tap strips
proc mos_row {kind base devices} {
    puts "drawing a row of [llength $devices] devices ($kind)"
    set ring [expr {$kind eq "n" ? "vss" : "vdda"}]
    set wmax 0
    foreach dev $devices {
        set wmax [expr {max($wmax, [lindex $dev 1])}]
    }
    set yc [expr {$base + 0.5 + 1.0 + $wmax / 2.0 + 0.37}]
    set x 2.0
    foreach dev $devices {
        lassign $dev name w l nf d g s
        set x [device $name $kind $w $l $nf $d $g $s $x $yc]
    }
    set x1 [expr {$x - $::device_gap + 1.0}]
    set top [expr {$yc + $wmax / 2.0 + 0.37 + 1.0}]

    tap_strip $kind 0.5 $x1 $base
    tap_strip $kind 0.5 $x1 $top
    set well [expr {$kind eq "n" ? "pwell" : "nwell"}]
    rect $well -0.5 [expr {$base - 0.8}] [expr {$x1 + 1.0}] [expr {$top + 1.3}]

    # tie both strips to the ring net's track
    via via1 1.0 [expr {$base + 0.25}]
    via via1 1.0 [expr {$top + 0.25}]
    rect metal2 0.9 [expr {$base + 0.1}] 1.1 [expr {$top + 0.4}]
    lappend ::stubs [list $ring 1.0 [expr {$top + 0.25}] metal2]
    return [list [expr {$top + 0.5}] $x1]
}

# lay out the channel above a row and bring its stubs to their tracks
proc channel {base} {
    set nets {}
    foreach stub $::stubs {
        set net [lindex $stub 0]
        if {[lsearch $nets $net] < 0} {lappend nets $net}
    }
    set tracks {}
    set index 0
    foreach net $nets {
        dict set tracks $net [expr {$base + 0.6 + 0.13 + $index * $::track_pitch}]
        incr index
    }
    foreach stub $::stubs {
        lassign $stub net x y layer
        set yt [dict get $tracks $net]
        if {$layer eq "metal2"} {
            rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$yt + 0.15}]
            via via2 $x $yt
        } else {
            if {$layer eq ""} {via via3 $x $y}
            rect metal4 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$yt + 0.15}]
            via via3 $x $yt
        }
        dict lappend ::spans $net [list $yt $x]
    }
    set ::stubs {}
    return [expr {$base + 0.6 + ($index - 1) * $::track_pitch + 0.26 + 0.6}]
}

load amp
set spans {}

# row 0: Miller capacitors and resistors
proc miller_cap {top bottom x} {
    set xc [expr {$x + 12.05}]
    set yc 12.05
    box values $xc $yc $xc $yc
    getcell [set ::cap_cell] child 0 0

    # bottom plate tab
    rect metal5 [expr {$xc - 8.0}] 23.5 [expr {$xc - 7.0}] 27.0
    via via4 [expr {$xc - 7.5}] 26.5
    lappend ::stubs [list $bottom [expr {$xc - 7.5}] 26.5 metal5]

    # top plate tab down to Metal4
    rect metal6 [expr {$xc + 5.0}] 22.0 [expr {$xc + 7.0}] 27.5
    rect metal5 [expr {$xc + 5.5}] 26.0 [expr {$xc + 6.5}] 27.0
    rect via5 [expr {$xc + 5.69}] 26.19 [expr {$xc + 6.31}] 26.81
    via via4 [expr {$xc + 6.0}] 26.5
    lappend ::stubs [list $top [expr {$xc + 6.0}] 26.5 metal5]
    return [expr {$x + 24.1 + 2.0}]
}

proc resistor {a b l x} {
    set cell [string map {. p} "amp_rppd_w2_l$l"]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        load $cell
        box values 0 0 0 0
        sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [dict create w 2 l $l bar 0 guard 0 doports 0]]
        save $cell
        load amp
    }
    set xc [expr {$x + 1.0}]
    set yc 6.0
    box values $xc $yc $xc $yc
    getcell $cell child 0 0
    set yt [expr {$yc + $l / 2.0 + 0.24}]
    set yb [expr {$yc - $l / 2.0 - 0.24}]
    rect metal3 [expr {$xc + 0.2}] [expr {$yt - 0.12}] [expr {$xc + 0.8}] [expr {$yt + 0.12}]
    via via2 [expr {$xc + 0.5}] $yt
    lappend ::stubs [list $a [expr {$xc + 0.5}] $yt]
    rect metal3 [expr {$xc - 0.8}] [expr {$yb - 0.12}] [expr {$xc - 0.2}] [expr {$yb + 0.12}]
    via via2 [expr {$xc - 0.5}] $yb
    lappend ::stubs [list $b [expr {$xc - 0.5}] $yb]
    return [expr {$x + 2.0 + 3.0}]
}

set cap_cell amp_cmim
load $cap_cell
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 22.9 l 22.9 doports 0}]
save $cap_cell
load amp

puts "drawing the Miller capacitors and resistors"
set x 2.0
set x [miller_cap outp zp $x]
set x [miller_cap outn zn $x]
set x [resistor zp o1p 3.5 $x]
set x [resistor zn o1n 3.5 $x]
set row_ends [list $x]
set base [channel 27.5]

# row 1: tail array, reference at its centre, 15% units at 3, 11 and 16
set tail_units {}
set on 1
set switched 18
for {set i 0} {$i < 21} {incr i} {
    if {$i == 10} {
        lappend tail_units {Mtref 12 3 1 iamp_tail iamp_tail vss}
    } elseif {$i in {3 11 16}} {
        lappend tail_units [list Mtail$switched 12 3 1 tail15 iamp_tail vss]
        incr switched
    } else {
        lappend tail_units [list Mtail$on 12 3 1 tail iamp_tail vss]
        incr on
    }
}
set dummy {dummy 12 3 1 vss vss vss}
set devices [concat [list $dummy] $tail_units [list $dummy] {
    {Msw15 4 0.45 1 tail q2 tail15}
    {Mdta 12 3 2 sa iamp_tail vss}
    {Mdtb 12 3 2 sb iamp_tail vss}
    {Mcd 4 1 1 iamp_casc iamp_casc vss}
    {Mcm 4 1 1 vcp iamp_casc vss}
    {M2 1 0.45 1 q1b q1 vss}
    {M4 1 0.45 1 q2b q2 vss}
}]
lassign [mos_row n $base $devices] top x1
lappend row_ends $x1
set base [channel $top]

# row 2: both input pairs, ABCDDCBA three times
set pair_units {}
foreach letter [split [string repeat ABCDDCBA 3] ""] {
    switch $letter {
        A {lappend pair_units {Min1p 10 0.6 1 dp inp1 src1}}
        B {lappend pair_units {Min1n 10 0.6 1 dn inn1 src1}}
        C {lappend pair_units {Min2p 10 0.6 1 dp inp2 src2}}
        D {lappend pair_units {Min2n 10 0.6 1 dn inn2 src2}}
    }
}
set dummy {dummy 10 0.6 1 vss vss vss}
set devices [concat [list $dummy] $pair_units [list $dummy] {
    {Msel1 10 0.45 2 src1 q1b tail}
    {Msel2 10 0.45 2 src2 q2b tail}
    {Mcnp 6 0.45 4 o1p vcn dp}
    {Mcnn 6 0.45 4 o1n vcn dn}
}]
lassign [mos_row n $base $devices] top x1
lappend row_ends $x1
set base [channel $top]

# row 3: second-stage sinks, cascode bias stack, detector pairs
set devices [abba {Mskp 2 1 6 outp cmfb vss} {Mskn 2 1 6 outn cmfb vss}]
lappend devices {Mcnb1 10 0.5 4 vcn vcn vcn2} {Mcnb2 10 0.5 4 vcn2 vcn2 vcn3} {Mcnb3 10 0.5 4 vcn3 vcn3 vss}
lappend devices {Mda1 1.5 0.45 1 cx o1p sa} {Mda2 1.5 0.45 1 vgl iamp_stage2 sa}
lappend devices {Mdb2 1.5 0.45 1 vgl iamp_stage2 sb} {Mdb1 1.5 0.45 1 cx o1n sb}
lassign [mos_row n $base $devices] top x1
lappend row_ends $x1
set base [channel $top]

# row 4: PMOS load array, switched units at 4, 21, 33 and their mirrors
set load_units {}
set letters [lrepeat 40 ""]
foreach p {4 21 33} {
    lset letters $p C
    lset letters [expr {39 - $p}] D
}
lset letters 19 A
lset letters 20 B
set next A
for {set p 0} {$p < 20} {incr p} {
    if {[lindex $letters $p] eq ""} {
        lset letters $p $next
        lset letters [expr {39 - $p}] $next
        set next [expr {$next eq "A" ? "B" : "A"}]
    }
}
foreach letter $letters {
    switch $letter {
        A {lappend load_units {Mlp 1.6 0.5 1 lp vgl vdda}}
        B {lappend load_units {Mln 1.6 0.5 1 ln vgl vdda}}
        C {lappend load_units {Mlsp 1.6 0.5 1 lp vgl lswp}}
        D {lappend load_units {Mlsn 1.6 0.5 1 ln vgl lswn}}
    }
}
set dummy {dummy 1.6 0.5 1 vdda vdda vdda}
set devices [concat [list $dummy] $load_units [list $dummy] {
    {Mdx 1.6 0.5 4 cx cx vdda}
    {Mdy 1.6 0.5 4 vgl vgl vdda}
    {Mcpb 1.6 1 1 vcp vcp vdda}
    {Mcps 1.6 1 1 vcn vcp vdda}
    {Mrep 6 0.45 1 iamp_stage2 iamp_stage2 vdda}
    {M1 2 0.45 1 q1b q1 vdda}
    {M3 2 0.45 1 q2b q2 vdda}
}]
lassign [mos_row p $base $devices] top x1
lappend row_ends $x1
set base [channel $top]

# row 5: second-stage PMOS, cascodes, load switches
set devices [abba {M2p 6 0.45 6 outp o1p vdda} {M2n 6 0.45 6 outn o1n vdda}]
lappend devices {Mcpp 10 0.45 3 o1p vcp lp} {Mcpn 10 0.45 3 o1n vcp ln}
lappend devices {Mcpn 10 0.45 3 o1n vcp ln} {Mcpp 10 0.45 3 o1p vcp lp}
lappend devices {Mlswp 8 0.45 1 lswp q2b vdda} {Mlswn 8 0.45 1 lswn q2b vdda}
lassign [mos_row p $base $devices] top x1
lappend row_ends $x1
set base [channel $top]

# tracks, and trunks for nets on more than one channel
set trunk_x [expr {[tcl::mathfunc::max {*}$row_ends] + 2.0}]
set labelled {}
foreach net [dict keys $spans] {
    set levels {}
    foreach pair [dict get $spans $net] {
        lassign $pair yt x
        dict lappend levels $yt $x
    }
    set trunk ""
    if {[dict size $levels] > 1} {
        set trunk $trunk_x
        set trunk_x [expr {$trunk_x + $track_pitch}]
    }
    foreach yt [dict keys $levels] {
        set xs [dict get $levels $yt]
        if {$trunk ne ""} {lappend xs $trunk}
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        rect metal3 $x0 [expr {$yt - 0.13}] $x1 [expr {$yt + 0.13}]
        if {$trunk ne ""} {via via3 $trunk $yt}
        if {$net ni $labelled} {
            box values $x0 [expr {$yt - 0.13}] $x1 [expr {$yt + 0.13}]
            label $net c metal3
            lappend labelled $net
        }
    }
    if {$trunk ne ""} {
        set ys [dict keys $levels]
        rect metal4 [expr {$trunk - 0.1}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
            [expr {$trunk + 0.1}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    }
}

# make the ports in the schematic's order
set index 1
foreach port {vdda vss inp1 inn1 inp2 inn2 outp outn q1 q2 cmfb iamp_tail iamp_stage2 iamp_casc} {
    if {[findlabel $port] == 0} {
        puts "no label for port $port"
        exit 1
    }
    port make $index
    incr index
}

# check and write
select top cell
drc check
drc catchup
puts "magic drc errors: [drc list count total]"
save amp
gds write amp.gds
puts "wrote amp.gds"
quit -noprompt
