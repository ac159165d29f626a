# dco_core: four dual-loop stages in a row around an m2 ring bus, with one 5-bit MIM bank per ring
# node, the p-node banks below the row and the n-node banks above it

set out build/layout
file mkdir $out
snap internal
drc off

# drawing helpers, in um
proc um {v} {
    set n [expr {round($v * 200.0)}]
    if {abs($v * 200.0 - $n) > 1e-6} { error "$v um is off the 5 nm grid" }
    return [expr {int($n)}]
}

set flip 0
set axis 0.0
proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }
proc fx {x} {
    if {$::flip} { return [expr {2.0 * $::axis - $x}] }
    return $x
}
proc lay {layer x1 y1 x2 y2} {
    set a [fx $x1]
    set b [fx $x2]
    if {$a > $b} { lassign [list $a $b] b a }
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    box values [um $a] [um $y1] [um $b] [um $y2]
    paint $layer
}
proc layc {layer x y w h} { lay $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}] }

# kit device generator, the instance centred on (x, y)
proc gen {name type x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {[um [fx $x]] - ($x1 + $x2) / 2}]
    set dy [expr {[um $y] - ($y1 + $y2) / 2}]
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    select clear
}

# vias, each drawn as Magic's contact with its metal pads
proc via1 {x y} { layc via1 $x $y 0.26 0.26; layc m1 $x $y 0.29 0.32; layc m2 $x $y 0.32 0.29 }
proc via2 {x y {h 0.4}} { layc via2 $x $y 0.28 0.28; layc m2 $x $y 0.37 0.32; layc m3 $x $y 0.4 $h }
proc via3 {x y} { layc via3 $x $y 0.32 0.32; layc m3 $x $y 0.4 0.44; layc m4 $x $y 0.46 0.46 }

# Thin-oxide MOS with vertical fingers. Source strips run in li to the rail side (yr, the diffusion
# edge nearest the rail), drain strips in m1 to a bar beyond the gate bar (dir +1 is up, -1 down).
# The gate contact sits at the end whose strip is a source. Returns the drain bar's x span, its
# outer edge, the gate contact's x and the gate pad's outer edge.
proc mos {kind x0 yr wf l nf dir drains {side auto}} {
    set sd 0.36
    set pitch [expr {$l + $sd}]
    set x1 [expr {$x0 + $nf * $l + ($nf + 1) * $sd}]
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set dc [expr {$kind eq "n" ? "ndc" : "pdc"}]
    proc sy {s} "return \[expr {$yr + $dir * \$s}\]"

    lay $diff $x0 [sy 0] $x1 [sy $wf]
    for {set i 0} {$i < $nf} {incr i} {
        set g [expr {$x0 + $sd + $i * $pitch}]
        lay poly $g [sy -0.13] [expr {$g + $l}] [sy [expr {$wf + 0.4}]]
    }
    set first [expr {$x0 + $sd}]
    set last [expr {$x1 - $sd}]
    lay poly $first [sy [expr {$wf + 0.2}]] $last [sy [expr {$wf + 0.55}]]

    # gate contact on the source end
    set right_source [expr {($nf % 2 == 0) == ($drains eq "odd")}]
    if {$side eq "left" || ($side eq "auto" && !$right_source)} {
        set xc [expr {$x0 - 0.05}]
    } else {
        set xc [expr {$x1 + 0.05}]
    }
    set sc [expr {$wf + 0.375}]
    lay poly [expr {min($xc - 0.165, $first)}] [sy [expr {$wf + 0.2}]] [expr {max($xc + 0.165, $last)}] [sy [expr {$wf + 0.55}]]
    layc pc $xc [sy $sc] 0.17 0.17
    layc li $xc [sy $sc] 0.17 0.33
    layc viali $xc [sy $sc] 0.17 0.17
    layc m1 $xc [sy $sc] 0.29 0.34

    set dl {}
    for {set j 0} {$j <= $nf} {incr j} {
        set xs [expr {$x0 + $j * $pitch + $sd / 2.0}]
        lay $dc [expr {$xs - 0.085}] [sy 0.06] [expr {$xs + 0.085}] [sy [expr {$wf - 0.06}]]
        if {($j % 2 == 1) == ($drains eq "odd")} {
            lay li [expr {$xs - 0.085}] [sy -0.02] [expr {$xs + 0.085}] [sy [expr {$wf + 0.02}]]
            lay viali [expr {$xs - 0.085}] [sy 0.06] [expr {$xs + 0.085}] [sy [expr {$wf - 0.06}]]
            lay m1 [expr {$xs - 0.115}] [sy 0.0] [expr {$xs + 0.115}] [sy [expr {$wf + 1.03}]]
            lappend dl $xs
        } else {
            lay li [expr {$xs - 0.085}] [sy -0.65] [expr {$xs + 0.085}] [sy [expr {$wf + 0.02}]]
            lappend sl $xs
        }
    }
    lay li [expr {[lindex $sl 0] - 0.085}] [sy -0.65] [expr {[lindex $sl end] + 0.085}] [sy -0.4]
    lay viali [expr {[lindex $sl 0] - 0.085}] [sy -0.61] [expr {[lindex $sl end] + 0.085}] [sy -0.44]
    set d0 [expr {[lindex $dl 0] - 0.115}]
    set d1 [expr {[lindex $dl end] + 0.115}]
    lay m1 $d0 [sy [expr {$wf + 0.75}]] $d1 [sy [expr {$wf + 1.03}]]
    return [list $d0 $d1 [sy [expr {$wf + 1.03}]] $xc [sy [expr {$wf + 0.545}]]]
}

# m1 column from y1 to y2
proc col {x y1 y2} { lay m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2 }

# stage row geometry (um): vss rail at the bottom, then the nmos and native row, the ring bus,
# the pmos row and the vdd rail
set pitch_x 33.3
set bus_lo 6.6
set bus_hi 15.0
proc track_y {index} { return [expr {7.65 + 0.9 * $index}] }
set vtune_y 6.0
set shield_lo_y 6.75
set shield_hi_y 14.85
set pmos_yr 19.0
set stage_top 19.9

# One half of a stage, its output on this half's side (outn on the left half). Columns cross the
# whole bus, so every ring node sees the same wiring, and the top cell drops a via where the
# column's net meets its track. Returns {role x} for each column.
proc half_stage {} {
    global bus_lo bus_hi pmos_yr
    set cols {}

    # native tail device: latn on the outer strips, the ring node on the two inner ones
    set xn 8.6
    set yn 3.0
    gen nm3_$::flip sky130_fd_pr__nfet_03v3_nvt $xn $yn w 4 l 0.9 nf 4 guard 1 topc 1 botc 0 full_metal 1
    lay m1 [expr {$xn - 2.215}] [expr {$yn + 2.005}] [expr {$xn + 2.215}] [expr {$yn + 2.235}]
    col $xn [expr {$yn + 2.005}] [expr {$::vtune_y + 0.16}]
    foreach dx {-2.38 0 2.38} { lay m1 [expr {$xn + $dx - 0.115}] 0.45 [expr {$xn + $dx + 0.115}] [expr {$yn - 2.1}] }
    lay m1 [expr {$xn - 3.915}] 0.45 [expr {$xn + 2.495}] 0.69
    foreach dx {-1.19 1.19} { via1 [expr {$xn + $dx}] [expr {$yn - 0.15}] }
    lay m2 [expr {$xn - 1.35}] [expr {$yn - 0.3}] [expr {$xn + 3.96}] $yn
    via1 [expr {$xn + 3.8}] [expr {$yn - 0.15}]
    lay viali [expr {$xn - 2.5}] 0.105 [expr {$xn + 2.5}] 0.275
    lappend cols vtune $xn

    # thin nmos: tap inverter and primary input
    set ta [mos n 0.6 0.7 2.0 0.15 1 +1 odd]
    set n1 [mos n 2.0 0.7 2.0 0.15 2 +1 odd]
    lay psd 0.4 0.0 3.7 0.42
    lay psc 0.55 0.125 3.55 0.295
    lay li 0.45 0.05 3.65 0.3
    lay viali 0.5 0.09 3.6 0.26

    # pmos: tap inverter, tuned latch, fixed latch, secondary input
    set tp [mos p 0.6 $pmos_yr 2.0 0.15 2 -1 odd left]
    set p3 [mos p 4.62 $pmos_yr 2.0 0.3 1 -1 even]
    set p5 [mos p 6.4 $pmos_yr 2.5 0.3 4 -1 odd]
    set p1 [mos p 10.2 $pmos_yr 2.5 0.15 4 -1 odd left]
    lay m1 [lindex $p1 0] [lindex $p1 2] 12.515 [expr {[lindex $p1 2] + 0.28}]

    # columns, each starting 0.1 um inside its drain bar or gate pad
    set n_drain [expr {[lindex $n1 2] - 0.1}]
    set n_gate [expr {[lindex $n1 4] - 0.1}]
    col 0.55 [expr {[lindex $ta 4] - 0.1}] [expr {[lindex $tp 4] + 0.1}]
    lappend cols self 0.55
    col 1.29 [expr {[lindex $ta 2] - 0.1}] [expr {[lindex $tp 2] + 0.1}]
    col 2.69 $n_drain $bus_hi
    lappend cols self 2.69
    col 3.43 $n_gate $bus_hi
    lappend cols in 3.43
    col 4.8 0.45 [expr {[lindex $p3 2] + 0.1}]
    col 5.69 $bus_lo [expr {[lindex $p3 4] + 0.1}]
    lappend cols other 5.69
    col 7.9 $bus_lo [expr {[lindex $p5 2] + 0.1}]
    lappend cols self 7.9
    col 9.45 $bus_lo [expr {[lindex $p5 4] + 0.1}]
    lappend cols other 9.45
    col 10.15 $bus_lo [expr {[lindex $p1 4] + 0.1}]
    lappend cols aux 10.15
    col 12.4 [expr {$yn - 0.33}] [expr {[lindex $p1 2] + 0.1}]
    lappend cols self 12.4
    return $cols
}

# stage: two mirrored halves, rails, taps and well
load dco_core_stage -silent
set stage_cols {}
foreach side {0 1} {
    set flip $side
    set axis [expr {$pitch_x / 2.0}]
    foreach {role x} [half_stage] { lappend stage_cols $side $role [fx $x] }
}
set flip 0
lay m1 0 0 $pitch_x 0.305
lay m1 0 [expr {$pmos_yr + 0.39}] $pitch_x [expr {$pmos_yr + 0.7}]
lay nwell 0 16.32 $pitch_x $stage_top
lay nsd 0.2 [expr {$pmos_yr + 0.3}] [expr {$pitch_x - 0.2}] [expr {$pmos_yr + 0.72}]
lay nsc 0.4 [expr {$pmos_yr + 0.425}] [expr {$pitch_x - 0.4}] [expr {$pmos_yr + 0.595}]
lay li 0.2 [expr {$pmos_yr + 0.4}] [expr {$pitch_x - 0.2}] [expr {$pmos_yr + 0.65}]
lay viali 0.3 [expr {$pmos_yr + 0.44}] [expr {$pitch_x - 0.3}] [expr {$pmos_yr + 0.61}]

# Bank: one sheet of m3 a bit, its MIM units in columns, with a landing strip under each sheet that
# runs down as a tab to the bit's m3 track. Switches and the bottom heads of the plate ties sit in
# the strip under the tracks, and the ties run up under the MIMs. The top plates join in a m4 bar
# over the switches, where the node arrives from the ring bus.
load dco_core_bank -silent
set bank_w $pitch_x
set cap_y 11.4
set landing_y 10.7
proc bot_y {bit} { return [expr {7.025 + 0.7 * $bit}] }
proc b_y {bit} { return [expr {3.95 + 0.6 * $bit}] }
set node_lo 2.1
set node_hi 3.1

# bit: unit width and height, columns, rows, sheet left edge. Bits 0, 1 and 2 have taller units,
# since a sheet's width is held by the plate spacing to its neighbours.
set sheets {4 2.45 2.45 4 4 0.76  3 2.45 2.45 2 4 14.62  2 2.46 2.49 1 4 21.9
            1 2.48 2.615 1 2 25.9  0 2.575 2.93 1 1 29.92}
set row_pitch 3.415
foreach {bit size height ncol nrow sx} $sheets {
    set cx0 [expr {$sx + 0.14}]
    set sx1 [expr {$cx0 + $ncol * $size + ($ncol - 1) * 0.84 + 0.14}]
    # a unit taller than the row pitch allows moves its upper rows up, inside the same sheet rows
    set unit_pitch [expr {max($row_pitch, $height + 0.84)}]
    set top [expr {$cap_y + ($nrow - 1) * $unit_pitch + $height}]

    # Every bank row starts at the same height, and the sheet's edge steps out by 0.06 um on
    # every other row. Magic's capm.11 check keeps a list of eight spans along a straight m3
    # edge and overruns it (a random crash) when more MIM edges than that line up beside it.
    for {set r 0} {$r < $nrow} {incr r} {
        set y0 [expr {$r == 0 ? $landing_y : $cap_y + $r * $row_pitch - 0.42}]
        set y1 [expr {$r == $nrow - 1 ? $top + 0.14 : $cap_y + ($r + 1) * $row_pitch - 0.42}]
        set step [expr {0.06 * ($r % 2)}]
        lay m3 [expr {$sx - $step}] $y0 [expr {$sx1 + $step}] $y1
    }
    set tab [expr {$sx1 - 0.35}]
    lay m3 [expr {$tab - 0.2}] [expr {[bot_y $bit] - 0.175}] [expr {$tab + 0.2}] $landing_y
    set bot_tab($bit) $tab
    for {set c 0} {$c < $ncol} {incr c} {
        set x [expr {$cx0 + $c * ($size + 0.84)}]
        for {set r 0} {$r < $nrow} {incr r} {
            set y [expr {$cap_y + $r * $unit_pitch}]
            lay mimcap $x $y [expr {$x + $size}] [expr {$y + $height}]
            lay mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $size - 0.2}] [expr {$y + $height - 0.2}]
        }
        lay m4 [expr {$x + 0.19}] [expr {$cap_y + 0.19}] [expr {$x + $size - 0.19}] [expr {$top - 0.19}]
        set xm [grid [expr {$x + $size / 2.0}]]
        lay m4 [expr {$xm - 0.3}] $node_hi [expr {$xm + 0.3}] [expr {$cap_y + 0.2}]
    }
}
lay m4 0.3 $node_lo [expr {$bank_w - 0.3}] $node_hi

# switches: one 1.68 um finger for every two units (bit 0 is one 0.84 um finger), sources to vss
set switches {4 1.0 8 1.68 odd  3 6.2 4 1.68 odd  2 9.4 2 1.68 odd  1 11.6 1 1.68 even  0 13.3 1 0.84 even}
foreach {bit x0 nf wf drains} $switches {
    set s [mos n $x0 0.7 $wf 0.15 $nf +1 $drains]
    lassign $s d0 d1 dtop xc gtop
    set xd [expr {$nf > 2 ? ($d0 + $d1) / 2.0 : $d0 + 0.115}]
    set x1 [expr {$x0 + $nf * 0.15 + ($nf + 1) * 0.36}]
    lay psd [expr {$x0 - 0.1}] 0.0 [expr {$x1 + 0.1}] 0.42
    lay psc [expr {$x0 + 0.05}] 0.125 [expr {$x1 - 0.05}] 0.295
    lay li $x0 0.05 $x1 0.3
    col $xc [expr {$gtop - 0.34}] [expr {[b_y $bit] + 0.16}]
    via1 $xc [b_y $bit]
    set drop($bit) [list $xd [expr {$dtop - 0.28}]]
}
lay m1 0 0 $bank_w 0.305
for {set bit 0} {$bit < 5} {incr bit} { lay m2 0 [expr {[b_y $bit] - 0.15}] $bank_w [expr {[b_y $bit] + 0.15}] }

# Plate ties: each one res_xhigh_po drawn by the kit's generator as a snake of an even count of
# fingers, so that both its heads are at the bottom and the tie has no inner node (a node between
# segments in series is one that no deck's .ic reaches, and an operating point can leave it off the
# rails). The finger length makes Magic's extracted length, corners included, the schematic's:
# bit 0 is 8 x 10.04 um (82.43 um), bit 1 4 x 9.90 (41.19), bit 2 2 x 9.64 (20.61), bit 3 2 x 4.48
# (10.29) and bit 4 0.69 um wide, 2 x 5.50 (11.99). The snake leaves its heads without mcon or m1,
# so they are drawn here as the straight generator draws them. x is the first finger's centre.
set chains {4 0p69 0.69 5.50 2 15.6  3 0p35 0.35 4.48 2 17.9  2 0p35 0.35 9.64 2 19.7
            1 0p35 0.35 9.90 4 21.5  0 0p35 0.35 10.04 8 25.1}
set head_lo 1.0
foreach {bit type w lf n x0} $chains {
    set xl [expr {$x0 - $w / 2.0}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_xhigh_po_$type tie$bit l $lf nx $n snake 1 guard 0
    select cell tie$bit
    lassign [box values] x1 y1 x2 y2
    move e [expr {[um $xl] - $x1}]
    if {$y1 < [um $head_lo]} { move n [expr {[um $head_lo] - $y1}] } else { move s [expr {$y1 - [um $head_lo]}] }
    select clear
    set x_end [grid [expr {$x0 + ($x2 - $x1) / 200.0 - $w}]]
    foreach x [list $x0 $x_end] {
        lay viali [expr {$x - 0.085}] [expr {$head_lo + 0.095}] [expr {$x + 0.085}] [expr {$head_lo + 2.065}]
        lay m1 [expr {$x - 0.125}] [expr {$head_lo + 0.03}] [expr {$x + 0.125}] [expr {$head_lo + 2.135}]
    }

    # node end: stack up to the m4 bar
    set x $x0
    via1 $x 1.9
    lay m2 [expr {$x - 0.16}] 1.75 [expr {$x + 0.16}] 2.6
    via2 $x 2.4
    lay m3 [expr {$x - 0.2}] 2.2 [expr {$x + 0.2}] 3.02
    via3 $x 2.8

    # bottom-plate end: the last finger's head, whose column rises over the snake
    set tie_drop($bit) [list $x_end 2.5]
}

# drops from each bit's m3 track to its switch drain and tie end
for {set bit 0} {$bit < 5} {incr bit} {
    set yt [bot_y $bit]
    set xl $bot_tab($bit)
    set xr $bot_tab($bit)
    foreach d [list $drop($bit) $tie_drop($bit)] {
        lassign $d x y
        col $x $y [expr {$yt + 0.56}]
        via1 $x [expr {$yt + 0.4}]
        lay m2 [expr {$x - 0.16}] [expr {$yt - 0.19}] [expr {$x + 0.16}] [expr {$yt + 0.58}]
        via2 $x $yt 0.35
        set xl [expr {min($xl, $x)}]
        set xr [expr {max($xr, $x)}]
    }
    lay m3 [expr {$xl - 0.2}] [expr {$yt - 0.175}] [expr {$xr + 0.2}] [expr {$yt + 0.175}]
}

# top cell
load dco_core -silent
set bank_gap 1.0
set bank_up [expr {$stage_top + 0.5}]
for {set k 0} {$k < 4} {incr k} {
    set x [expr {$k * $pitch_x}]
    getcell dco_core_stage child 0 0 parent [um $x] 0
    getcell dco_core_bank child 0 0 parent [um $x] [um $bank_up]
    getcell dco_core_bank v child 0 0 parent [um $x] [um -$bank_gap]
}
set bank_lo_y [expr {-$bank_gap}]
proc up_y {y} { return [expr {$::bank_up + $y}] }
proc down_y {y} { return [expr {$::bank_lo_y - $y}] }

# Ring bus: tracks 0 to 7 carry ring0p to ring3p and then ring0n to ring3n, so that neighbours are
# 45 degrees apart. A vss shield on each side gives the outer tracks neighbours too, and keeps the
# ring off vtune, which runs under the lower shield.
set width [expr {4 * $pitch_x}]
set names {ring0p ring1p ring2p ring3p ring0n ring1n ring2n ring3n}
for {set i 0} {$i < 8} {incr i} {
    set track([lindex $names $i]) $i
    set y [track_y $i]
    lay m2 0.2 [expr {$y - 0.15}] [expr {$width - 0.2}] [expr {$y + 0.15}]
}
lay m2 -0.6 [expr {$vtune_y - 0.15}] [expr {$width - 0.2}] [expr {$vtune_y + 0.15}]
foreach y [list $shield_lo_y $shield_hi_y] { lay m2 -6.0 [expr {$y - 0.15}] [expr {$width - 0.2}] [expr {$y + 0.15}] }

# each stage's columns onto their tracks
set inputs {{ring3n ring3p} {ring0p ring0n} {ring1p ring1n} {ring2p ring2n}}
set aux {{ring2n ring2p} {ring3n ring3p} {ring0p ring0n} {ring1p ring1n}}
for {set k 0} {$k < 4} {incr k} {
    set x0 [expr {$k * $pitch_x}]
    set outs [list ring${k}n ring${k}p]
    foreach {side role x} $stage_cols {
        switch $role {
            self { set net [lindex $outs $side] }
            other { set net [lindex $outs [expr {1 - $side}]] }
            in { set net [lindex [lindex $inputs $k] $side] }
            aux { set net [lindex [lindex $aux $k] $side] }
            vtune { via1 [expr {$x0 + $x}] $vtune_y; continue }
        }
        via1 [expr {$x0 + $x}] [track_y $track($net)]
    }

    # stubs from the bus to the banks: p nodes down, n nodes up
    set xp [expr {$x0 + 14.6}]
    set y [track_y $track(ring${k}p)]
    via2 $xp $y
    lay m3 [expr {$xp - 0.2}] [expr {$y - 0.75}] [expr {$xp + 0.2}] [expr {$y + 0.2}]
    via3 $xp [expr {$y - 0.45}]
    lay m4 [expr {$xp - 0.3}] [down_y $node_hi] [expr {$xp + 0.3}] [expr {$y - 0.3}]
    set xq [expr {$x0 + 18.6}]
    set y [track_y $track(ring${k}n)]
    via2 $xq $y
    lay m3 [expr {$xq - 0.2}] [expr {$y - 0.2}] [expr {$xq + 0.2}] [expr {$y + 0.75}]
    via3 $xq [expr {$y + 0.45}]
    lay m4 [expr {$xq - 0.3}] [expr {$y + 0.3}] [expr {$xq + 0.3}] [up_y $node_hi]
}

# taps of stage 3 to the outputs, on m3 to the right edge
set xo [expr {3 * $pitch_x + 1.29}]
via1 $xo 3.9
lay m2 [expr {$xo - 0.16}] 3.73 [expr {$xo + 0.16}] 4.55
via2 $xo 4.35
lay m3 [expr {$xo - 0.2}] 4.15 [expr {$width + 1.0}] 4.55
set xo [expr {4 * $pitch_x - 1.29}]
via1 $xo 4.8
lay m2 [expr {$xo - 0.16}] 4.63 [expr {$xo + 0.16}] 5.45
via2 $xo 5.25
lay m3 [expr {$xo - 0.2}] 5.05 [expr {$width + 1.0}] 5.45

# supplies and band lines at the left edge
lay m2 -6.0 [down_y 0.305] -5.5 [up_y 0.305]
foreach y [list 0.15 [up_y 0.15] [down_y 0.15]] {
    lay m1 -6.0 [expr {$y - 0.15}] 0 [expr {$y + 0.155}]
    via1 -5.75 $y
}
lay m1 -0.6 [expr {$pmos_yr + 0.39}] 0 [expr {$pmos_yr + 0.7}]
for {set bit 0} {$bit < 5} {incr bit} {
    set xs [expr {-1.2 - 0.7 * $bit}]
    set yu [up_y [b_y $bit]]
    set yd [down_y [b_y $bit]]
    lay m3 [expr {$xs - 0.2}] [expr {$yd - 0.2}] [expr {$xs + 0.2}] [expr {$yu + 0.2}]
    foreach y [list $yu $yd] {
        lay m2 [expr {$xs - 0.2}] [expr {$y - 0.15}] 0 [expr {$y + 0.15}]
        via2 $xs $y
    }
}

# ports
proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}
pin vdd metal1 -0.6 [expr {$pmos_yr + 0.39}] -0.3 [expr {$pmos_yr + 0.7}]
pin vss metal2 -6.0 5.0 -5.5 5.5
pin vtune metal2 -0.6 [expr {$vtune_y - 0.15}] -0.3 [expr {$vtune_y + 0.15}]
for {set bit 0} {$bit < 5} {incr bit} {
    set xs [expr {-1.2 - 0.7 * $bit}]
    pin b$bit metal3 [expr {$xs - 0.2}] 9.0 [expr {$xs + 0.2}] 9.5
}
pin outp metal3 [expr {$width + 0.5}] 4.15 [expr {$width + 1.0}] 4.55
pin outn metal3 [expr {$width + 0.5}] 5.05 [expr {$width + 1.0}] 5.45

select top cell
gds write $out/dco_core.gds
quit -noprompt
