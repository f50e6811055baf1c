set out ldo_core.gds
snap internal
drc off

proc r {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc erase_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    erase $layer
}

proc label_on {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.5um 0 0 0 c $layer
    port make
}

proc fmt {x} { return [format %.3f $x] }

# a device from the kit's generator, its origin at x y
proc device {name type w l x y} {
    if {$type eq "n"} {
        set left [expr {-($l / 2.0 + 0.29)}]
        set bottom [expr {-($w / 2.0 + 0.285)}]
    } else {
        set left [expr {-($l / 2.0 + 0.47)}]
        set bottom [expr {-($w / 2.0 + 0.49)}]
    }
    box values [fmt [expr {$x + $left}]]um [fmt [expr {$y + $bottom}]]um [fmt [expr {$x + $left}]]um [fmt [expr {$y + $bottom}]]um
    magic::gencell sky130::sky130_fd_pr__${type}fet_g5v0d10v5 $name w $w l $l nf 1 guard 0 topc 1 botc 0 full_metal 1
}

# terminal places of a device at x y: drain, gate and source x, diffusion top, gate pad
proc terminals {type w l x y} {
    set offset [expr {$type eq "n" ? 0.155 : 0.18}]
    set pad [expr {$type eq "n" ? 0.16 : 0.205}]
    set top [expr {$y + $w / 2.0 - $offset}]
    set bottom [expr {$y - $w / 2.0 - $offset}]
    set dx [expr {$l / 2.0 + 0.145}]
    return [list [expr {$x - $dx}] $x [expr {$x + $dx}] $bottom $top [expr {$top + $pad}]]
}

# pass finger
set W 4.5
set L 1.0
set PX 3.2
set PY 7.0
set COLUMNS 40
set ROWS 25
set SENSE_COLUMN 20
set SENSE_ROW 13
set KELVIN_COLUMN 21

# finger geometry against its origin
set DB -2.405
set DT 2.095
set SD 0.645

proc stack_to_m3 {x} {
    global DB DT
    r m1 [fmt [expr {$x - 0.13}]] $DB [fmt [expr {$x + 0.13}]] $DT
    r via1 [fmt [expr {$x - 0.13}]] [expr {$DB + 0.03}] [fmt [expr {$x + 0.13}]] [expr {$DT - 0.03}]
    r m2 [fmt [expr {$x - 0.14}]] $DB [fmt [expr {$x + 0.14}]] $DT
    r via2 [fmt [expr {$x - 0.14}]] [expr {$DB + 0.045}] [fmt [expr {$x + 0.14}]] [expr {$DT - 0.045}]
    r m3 [fmt [expr {$x - 0.165}]] $DB [fmt [expr {$x + 0.165}]] $DT
}

proc via3_strip {x} {
    global DB DT
    r via3 [fmt [expr {$x - 0.16}]] [expr {$DB + 0.055}] [fmt [expr {$x + 0.16}]] [expr {$DT - 0.055}]
}

# drain island on metal4 with via4 to the vin plate
proc drain_island {x} {
    global DB DT
    r via4 [fmt [expr {$x - 0.59}]] $DB [fmt [expr {$x + 0.59}]] $DT
}

proc gate_via {} {
    r m1 -0.48 2.24 0.48 2.545
    r via1 -0.13 2.255 0.13 2.515
}

foreach kind {pass sense dummy} {
    load ldo_core_$kind
    device finger n $W $L 0 0
    stack_to_m3 -$SD
    stack_to_m3 $SD
    switch $kind {
        pass {
            via3_strip -$SD
            drain_island -$SD
            via3_strip $SD
            gate_via
        }
        sense {
            via3_strip -$SD
            drain_island -$SD
            gate_via
        }
        dummy {
            via3_strip -$SD
            via3_strip $SD
            r m1 0.3 2.095 0.775 2.485
        }
    }
    save ldo_core_$kind
}

load ldo_core
set ncol [expr {$COLUMNS + 2}]
set nrow [expr {$ROWS + 2}]
for {set row 0} {$row < $nrow} {incr row} {
    for {set col 0} {$col < $ncol} {incr col} {
        set kind pass
        if {$row == 0 || $col == 0 || $row == $nrow - 1 || $col == $ncol - 1} {
            set kind dummy
        } elseif {$row == $SENSE_ROW && $col == $SENSE_COLUMN} {
            set kind sense
        }
        set x [fmt [expr {$col * $PX}]]
        set y [fmt [expr {$row * $PY}]]
        box values ${x}um ${y}um ${x}um ${y}um
        getcell ldo_core_$kind child 0 0 parent ${x}um ${y}um
    }
}
set XR [expr {($ncol - 1) * $PX}]
set YT [expr {($nrow - 1) * $PY}]

# array outline: diffusion and poly edges of the outer dummies
set AX1 -0.79
set AX2 [expr {$XR + 0.79}]
set AY1 -2.535
set AY2 [expr {$YT + 2.535}]

# p-well taps to vout, just inside the deep n-well
set TG 1.2
set TX1 [expr {$AX1 - $TG - 0.53}]
set TX2 [expr {$AX2 + $TG + 0.53}]
set TY1 [expr {$AY1 - $TG - 0.53}]
set TY2 [expr {$AY2 + $TG + 0.53}]
proc tap_ring {diff cont x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.53}] $x1 [expr {$y2 - 0.53}] $x2 $y2 \
                          $x1 $y1 [expr {$x1 + 0.53}] $y2 [expr {$x2 - 0.53}] $y1 $x2 $y2] {
        r $diff [fmt $a] [fmt $b] [fmt $c] [fmt $d]
    }
    r $cont [fmt [expr {$x1 + 0.18}]] [fmt [expr {$y1 + 0.18}]] [fmt [expr {$x2 - 0.18}]] [fmt [expr {$y1 + 0.35}]]
    r $cont [fmt [expr {$x1 + 0.18}]] [fmt [expr {$y2 - 0.35}]] [fmt [expr {$x2 - 0.18}]] [fmt [expr {$y2 - 0.18}]]
    r $cont [fmt [expr {$x1 + 0.18}]] [fmt [expr {$y1 + 0.7}]] [fmt [expr {$x1 + 0.35}]] [fmt [expr {$y2 - 0.7}]]
    r $cont [fmt [expr {$x2 - 0.35}]] [fmt [expr {$y1 + 0.7}]] [fmt [expr {$x2 - 0.18}]] [fmt [expr {$y2 - 0.7}]]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.53}] $x1 [expr {$y2 - 0.53}] $x2 $y2 \
                          $x1 $y1 [expr {$x1 + 0.53}] $y2 [expr {$x2 - 0.53}] $y1 $x2 $y2] {
        r li [fmt [expr {$a + 0.095}]] [fmt [expr {$b + 0.095}]] [fmt [expr {$c - 0.095}]] [fmt [expr {$d - 0.095}]]
        r m1 [fmt [expr {$a + 0.035}]] [fmt [expr {$b + 0.035}]] [fmt [expr {$c - 0.035}]] [fmt [expr {$d - 0.035}]]
    }
    r mcon [fmt [expr {$x1 + 0.18}]] [fmt [expr {$y1 + 0.18}]] [fmt [expr {$x2 - 0.18}]] [fmt [expr {$y1 + 0.35}]]
    r mcon [fmt [expr {$x1 + 0.18}]] [fmt [expr {$y2 - 0.35}]] [fmt [expr {$x2 - 0.18}]] [fmt [expr {$y2 - 0.18}]]
    r mcon [fmt [expr {$x1 + 0.18}]] [fmt [expr {$y1 + 0.7}]] [fmt [expr {$x1 + 0.35}]] [fmt [expr {$y2 - 0.7}]]
    r mcon [fmt [expr {$x2 - 0.35}]] [fmt [expr {$y1 + 0.7}]] [fmt [expr {$x2 - 0.18}]] [fmt [expr {$y2 - 0.7}]]
}
tap_ring mvpsd mvpsc $TX1 $TY1 $TX2 $TY2

# a tap strip in every band keeps each finger within the latch-up distance, and the same for all
for {set row 0} {$row < $nrow - 1} {incr row} {
    set y [expr {$row * $PY}]
    r mvpsd [fmt $TX1] [fmt [expr {$y + 3.2}]] [fmt $TX2] [fmt [expr {$y + 3.8}]]
    r mvpsc [fmt [expr {$TX1 + 0.18}]] [fmt [expr {$y + 3.415}]] [fmt [expr {$TX2 - 0.18}]] [fmt [expr {$y + 3.585}]]
    r li [fmt $TX1] [fmt [expr {$y + 3.335}]] [fmt $TX2] [fmt [expr {$y + 3.665}]]
    r mcon [fmt [expr {$TX1 + 0.18}]] [fmt [expr {$y + 3.415}]] [fmt [expr {$TX2 - 0.18}]] [fmt [expr {$y + 3.585}]]
    r m1 [fmt $TX1] [fmt [expr {$y + 3.355}]] [fmt $TX2] [fmt [expr {$y + 3.645}]]
}

# deep n-well with its n-well ring to vin
set NG 1.5
set DX1 [expr {$TX1 - $NG}]
set DX2 [expr {$TX2 + $NG}]
set DY1 [expr {$TY1 - $NG}]
set DY2 [expr {$TY2 + $NG}]
box values [fmt $DX1]um [fmt $DY1]um [fmt $DX2]um [fmt $DY2]um
sky130::mvdeep_nwell_draw
# its tap ring sits on the deep n-well's edge, widened 0.03 and 0.1 as in the generator
set NX1 [expr {$DX1 - 0.03}]
set NX2 [expr {$DX2 + 0.03}]
set NY1 [expr {$DY1 - 0.03}]
set NY2 [expr {$DY2 + 0.03}]
foreach {a b c d} [list $NX1 $NY1 $NX2 $NY1 $NX1 $NY2 $NX2 $NY2 $NX1 $NY1 $NX1 $NY2 $NX2 $NY1 $NX2 $NY2] {
    r m1 [fmt [expr {$a - 0.2}]] [fmt [expr {$b - 0.2}]] [fmt [expr {$c + 0.2}]] [fmt [expr {$d + 0.2}]]
}
r mcon [fmt [expr {$NX1 + 0.5}]] [fmt [expr {$NY1 - 0.085}]] [fmt [expr {$NX2 - 0.5}]] [fmt [expr {$NY1 + 0.085}]]
r mcon [fmt [expr {$NX1 + 0.5}]] [fmt [expr {$NY2 - 0.085}]] [fmt [expr {$NX2 - 0.5}]] [fmt [expr {$NY2 + 0.085}]]
r mcon [fmt [expr {$NX1 - 0.085}]] [fmt [expr {$NY1 + 0.5}]] [fmt [expr {$NX1 + 0.085}]] [fmt [expr {$NY2 - 0.5}]]
r mcon [fmt [expr {$NX2 - 0.085}]] [fmt [expr {$NY1 + 0.5}]] [fmt [expr {$NX2 + 0.085}]] [fmt [expr {$NY2 - 0.5}]]

# gate lines on metal2 in each band, out to the vg bus on the right
set VGX [expr {$NX2 + 3.0}]
for {set row 1} {$row <= $ROWS} {incr row} {
    set y [expr {$row * $PY}]
    r m2 [fmt [expr {$PX - 0.5}]] [fmt [expr {$y + 2.24}]] [fmt [expr {$VGX + 1.0}]] [fmt [expr {$y + 2.53}]]
}
r m2 [fmt $VGX] [fmt [expr {$PY + 2.24}]] [fmt [expr {$VGX + 1.0}]] [fmt [expr {$ROWS * $PY + 2.53}]]

# metal4 vout plate with a hole round each drain island
set PLATE_X1 [expr {$TX1 - 0.2}]
set PLATE_X2 [expr {$TX2 + 0.2}]
set PLATE_Y1 [expr {$TY1 - 0.2}]
set PLATE_Y2 [expr {$AY2 + 0.5}]
r m4 [fmt $PLATE_X1] [fmt $PLATE_Y1] [fmt $PLATE_X2] [fmt $PLATE_Y2]
for {set row 1} {$row <= $ROWS} {incr row} {
    for {set col 1} {$col <= $COLUMNS} {incr col} {
        set x [expr {$col * $PX - $SD}]
        set y [expr {$row * $PY}]
        erase_box m4 [fmt [expr {$x - 0.99}]] [fmt [expr {$y + $DB - 0.4}]] [fmt [expr {$x + 0.99}]] [fmt [expr {$y + $DT + 0.4}]]
        r via4 [fmt [expr {$x - 0.59}]] [fmt [expr {$y + $DB}]] [fmt [expr {$x + 0.59}]] [fmt [expr {$y + $DT}]]
    }
}

# vout plate to the p-well taps along the bottom
set y1 [expr {$TY1 + 0.035}]
r via1 [fmt [expr {$TX1 + 1.0}]] [fmt [expr {$y1 + 0.05}]] [fmt [expr {$TX2 - 1.0}]] [fmt [expr {$y1 + 0.41}]]
r m2 [fmt [expr {$TX1 + 0.9}]] [fmt [expr {$y1 + 0.0}]] [fmt [expr {$TX2 - 0.9}]] [fmt [expr {$y1 + 0.46}]]
r via2 [fmt [expr {$TX1 + 1.0}]] [fmt [expr {$y1 + 0.045}]] [fmt [expr {$TX2 - 1.0}]] [fmt [expr {$y1 + 0.415}]]
r m3 [fmt [expr {$TX1 + 0.9}]] [fmt [expr {$y1 + 0.0}]] [fmt [expr {$TX2 - 0.9}]] [fmt [expr {$y1 + 0.46}]]
r via3 [fmt [expr {$TX1 + 1.0}]] [fmt [expr {$y1 + 0.03}]] [fmt [expr {$TX2 - 1.0}]] [fmt [expr {$y1 + 0.43}]]

# vin plate on metal5, to the n-well ring along the top
set VIN_Y2 [expr {$NY2 + 3.0}]
r m5 [fmt [expr {$NX1 - 0.5}]] [fmt [expr {$AY1 - 0.2}]] [fmt [expr {$NX2 + 0.5}]] [fmt $VIN_Y2]
set y [expr {$NY2}]
r via1 [fmt [expr {$NX1 + 2.0}]] [fmt [expr {$y - 0.13}]] [fmt [expr {$NX2 - 2.0}]] [fmt [expr {$y + 0.13}]]
r m2 [fmt [expr {$NX1 + 1.9}]] [fmt [expr {$y - 0.25}]] [fmt [expr {$NX2 - 1.9}]] [fmt [expr {$y + 0.25}]]
r via2 [fmt [expr {$NX1 + 2.0}]] [fmt [expr {$y - 0.2}]] [fmt [expr {$NX2 - 2.0}]] [fmt [expr {$y + 0.2}]]
r m3 [fmt [expr {$NX1 + 1.85}]] [fmt [expr {$y - 0.6}]] [fmt [expr {$NX2 - 1.85}]] [fmt [expr {$y + 0.6}]]
r via3 [fmt [expr {$NX1 + 2.0}]] [fmt [expr {$y - 0.5}]] [fmt [expr {$NX2 - 2.0}]] [fmt [expr {$y + 0.5}]]
r via4 [fmt [expr {$NX1 + 1.95}]] [fmt [expr {$y - 0.59}]] [fmt [expr {$NX2 - 1.95}]] [fmt [expr {$y + 0.59}]]

# sense and kelvin lines on metal3, out to the clamp on the left
set SENSE_Y [expr {$SENSE_ROW * $PY + 3.345}]
set KELVIN_Y [expr {($SENSE_ROW - 1) * $PY + 3.345}]
set xs [expr {$SENSE_COLUMN * $PX + $SD}]
r m3 [fmt [expr {$xs - 0.165}]] [fmt [expr {$SENSE_ROW * $PY + $DT - 0.1}]] [fmt [expr {$xs + 0.165}]] [fmt [expr {$SENSE_Y + 0.3}]]
set xk [expr {$KELVIN_COLUMN * $PX + $SD}]
r m3 [fmt [expr {$xk - 0.165}]] [fmt [expr {$KELVIN_Y - 0.3}]] [fmt [expr {$xk + 0.165}]] [fmt [expr {$SENSE_ROW * $PY + $DB + 0.1}]]
set CLAMP_X2 [expr {$NX1 - 12.0}]
r m3 [fmt $CLAMP_X2] [fmt [expr {$SENSE_Y - 0.3}]] [fmt [expr {$xs + 0.165}]] [fmt [expr {$SENSE_Y + 0.3}]]
r m3 [fmt $CLAMP_X2] [fmt [expr {$KELVIN_Y - 0.3}]] [fmt [expr {$xk + 0.165}]] [fmt [expr {$KELVIN_Y + 0.3}]]

# clamp amplifier: one row of devices under its net tracks
set TRACKS {vss vin vout ib_clamp nb tail p1 p2 q sense o isns enable}
set TRACK_Y0 [expr {$KELVIN_Y - 2.0}]
set i 0
foreach net $TRACKS {
    set track($net) [expr {$TRACK_Y0 + $i * 1.0}]
    incr i
}
set CLAMP {
    MPB p 2 2 ib_clamp ib_clamp vin
    MPN p 2 2 nb ib_clamp vin
    MPL1 p 2 4 p1 p1 vin
    MPL2 p 2 4 p2 p2 vin
    MPO1 p 2 4 o p1 vin
    MPO2 p 2 4 q p2 vin
    MPD p 1 1 o enable vin
    MPP p 20 1 isns o sense
    MNB n 4 2 nb nb vss
    MNT n 4 2 tail nb vss
    MN1a n 5 2 p1 vout tail
    MN2a n 5 2 p2 sense tail
    MN2b n 5 2 p2 sense tail
    MN1b n 5 2 p1 vout tail
    MNO1 n 2 8 q q vss
    MNO2 n 2 8 o q vss
}
set ROW_TOP [expr {$TRACK_Y0 - 2.5}]
set ROW_BOTTOM [expr {$ROW_TOP - 21.5}]
set x 0.0
set placed {}
foreach {name type w l d g s} $CLAMP {
    set half [expr {$l / 2.0 + ($type eq "p" ? 0.47 : 0.29)}]
    set gap 2.0
    if {$name eq "MPP" || $name eq "MNB"} { set gap 8.0 }
    set x [expr {$x + $gap + $half}]
    lappend placed [list $name $type $w $l $d $g $s $x]
    set x [expr {$x + $half}]
}
set CLAMP_X1 [expr {$CLAMP_X2 - $x - 2.0}]
set nwell_first {}
foreach item $placed {
    lassign $item name type w l d g s x
    set x [expr {$CLAMP_X1 + $x}]
    set offset [expr {$type eq "n" ? 0.155 : 0.18}]
    set y [expr {$ROW_BOTTOM + 1.0 + $w / 2.0 + $offset}]
    device $name $type $w $l [fmt $x] [fmt $y]
    lassign [terminals $type $w $l $x $y] xd xg xs bottom top pad
    foreach xt [list $xd $xs] net [list $d $s] {
        r m1 [fmt [expr {$xt - 0.13}]] [fmt [expr {$top - 0.32}]] [fmt [expr {$xt + 0.13}]] [fmt $top]
        r via1 [fmt [expr {$xt - 0.13}]] [fmt [expr {$top - 0.29}]] [fmt [expr {$xt + 0.13}]] [fmt [expr {$top - 0.03}]]
        r m2 [fmt [expr {$xt - 0.13}]] [fmt [expr {$top - 0.32}]] [fmt [expr {$xt + 0.13}]] [fmt $track($net)]
    }
    r m1 [fmt [expr {$x - $l / 2.0 + 0.02}]] [fmt $pad] [fmt [expr {$x + $l / 2.0 - 0.02}]] [fmt [expr {$pad + 0.29}]]
    r via1 [fmt [expr {$x - 0.13}]] [fmt [expr {$pad + 0.015}]] [fmt [expr {$x + 0.13}]] [fmt [expr {$pad + 0.275}]]
    r m2 [fmt [expr {$x - 0.13}]] [fmt [expr {$pad - 0.015}]] [fmt [expr {$x + 0.13}]] [fmt $track($g)]
    foreach xt [list $xd $xg $xs] net [list $d $g $s] {
        set yt $track($net)
        r m2 [fmt [expr {$xt - 0.185}]] [fmt [expr {$yt - 0.185}]] [fmt [expr {$xt + 0.185}]] [fmt [expr {$yt + 0.185}]]
        r via2 [fmt [expr {$xt - 0.14}]] [fmt [expr {$yt - 0.14}]] [fmt [expr {$xt + 0.14}]] [fmt [expr {$yt + 0.14}]]
    }
    set placed_x($name) $x
}
foreach net $TRACKS {
    set x2 [expr {$CLAMP_X2}]
    if {$net eq "vin"} { set x2 [expr {$NX1 + 0.2}] }
    r m3 [fmt $CLAMP_X1] [fmt [expr {$track($net) - 0.2}]] [fmt $x2] [fmt [expr {$track($net) + 0.2}]]
}

set t $track(vin)
r via1 [fmt [expr {$NX1 - 0.13}]] [fmt [expr {$t - 0.13}]] [fmt [expr {$NX1 + 0.13}]] [fmt [expr {$t + 0.13}]]
r m2 [fmt [expr {$NX1 - 0.185}]] [fmt [expr {$t - 0.2}]] [fmt [expr {$NX1 + 0.185}]] [fmt [expr {$t + 0.2}]]
r via2 [fmt [expr {$NX1 - 0.14}]] [fmt [expr {$t - 0.14}]] [fmt [expr {$NX1 + 0.14}]] [fmt [expr {$t + 0.14}]]

# clamp wells and taps: vin n-well, sense n-well for MPP, vss taps under the nmos
proc well_tap {well diff cont x1 x2 net xstub} {
    global ROW_BOTTOM track
    if {$well ne ""} {
        r $well [fmt [expr {$x1 - 1.0}]] [fmt [expr {$ROW_BOTTOM - 1.6}]] [fmt [expr {$x2 + 1.0}]] [fmt [expr {$track(vss) - 1.8}]]
    }
    set y1 [expr {$ROW_BOTTOM - 1.0}]
    r $diff [fmt $x1] [fmt $y1] [fmt $x2] [fmt [expr {$y1 + 0.53}]]
    r $cont [fmt [expr {$x1 + 0.18}]] [fmt [expr {$y1 + 0.18}]] [fmt [expr {$x2 - 0.18}]] [fmt [expr {$y1 + 0.35}]]
    r li [fmt [expr {$x1 + 0.1}]] [fmt [expr {$y1 + 0.1}]] [fmt [expr {$x2 - 0.1}]] [fmt [expr {$y1 + 0.43}]]
    r mcon [fmt [expr {$x1 + 0.18}]] [fmt [expr {$y1 + 0.18}]] [fmt [expr {$x2 - 0.18}]] [fmt [expr {$y1 + 0.35}]]
    r m1 [fmt [expr {$x1 + 0.1}]] [fmt [expr {$y1 + 0.1}]] [fmt [expr {$x2 - 0.1}]] [fmt [expr {$y1 + 0.43}]]
    r via1 [fmt [expr {$xstub - 0.13}]] [fmt [expr {$y1 + 0.135}]] [fmt [expr {$xstub + 0.13}]] [fmt [expr {$y1 + 0.395}]]
    r m2 [fmt [expr {$xstub - 0.185}]] [fmt [expr {$y1 + 0.1}]] [fmt [expr {$xstub + 0.185}]] [fmt [expr {$track($net) + 0.185}]]
    r via2 [fmt [expr {$xstub - 0.14}]] [fmt [expr {$track($net) - 0.14}]] [fmt [expr {$xstub + 0.14}]] [fmt [expr {$track($net) + 0.14}]]
}
set px1 [expr {$CLAMP_X1 + 1.0}]
set px2 [expr {$placed_x(MPD) + 1.5}]
well_tap nwell mvnsd mvnsc $px1 $px2 vin [expr {$px1 + 0.5}]
set sx1 [expr {$placed_x(MPP) - 2.0}]
set sx2 [expr {$placed_x(MPP) + 2.3}]
well_tap nwell mvnsd mvnsc $sx1 $sx2 sense [expr {$sx2 - 0.4}]
set y1 [expr {$ROW_BOTTOM - 1.0}]
set y2 [expr {$ROW_BOTTOM + 21.0}]
r mvnsd [fmt [expr {$sx2 - 0.53}]] [fmt $y1] [fmt $sx2] [fmt $y2]
r mvnsc [fmt [expr {$sx2 - 0.35}]] [fmt [expr {$y1 + 0.7}]] [fmt [expr {$sx2 - 0.18}]] [fmt [expr {$y2 - 0.18}]]
r li [fmt [expr {$sx2 - 0.43}]] [fmt [expr {$y1 + 0.1}]] [fmt [expr {$sx2 - 0.1}]] [fmt [expr {$y2 - 0.1}]]
set nx1 [expr {$placed_x(MNB) - 3.0}]
set nx2 [expr {$CLAMP_X2 - 0.5}]
well_tap "" mvpsd mvpsc $nx1 $nx2 vss [expr {$nx1 + 0.5}]

# the clamp's compensation capacitor under the clamp: top plate o, bottom plate vss
set CC_Y2 [expr {$ROW_BOTTOM - 8.0}]
box values [fmt [expr {$CLAMP_X1 + 2.0}]]um [fmt [expr {$CC_Y2 - 32.0}]]um [fmt [expr {$CLAMP_X1 + 2.0}]]um [fmt [expr {$CC_Y2 - 32.0}]]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CC w 30 l 30 nx 3 ny 1
select cell CC
move to [fmt [expr {$CLAMP_X1 + 2.0}]]um [fmt [expr {$CC_Y2 - 32.0}]]um
set CC_TOP [expr {[lindex [box values] 3] / 200.0}]

# offset capacitor right of the array: 13 by 6 units, top plate vg, bottom plate vb
set COFF_X1 [expr {$VGX + 6.0}]
box values [fmt $COFF_X1]um 0um [fmt $COFF_X1]um 0um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 COFF w 30 l 30 nx 13 ny 6
select cell COFF
move to [fmt $COFF_X1]um 0um
set COFF_TOP [expr {[lindex [box values] 3] / 200.0}]

# tie the capacitor plates on metal4: a bar joins the top plates, another the bottom plates
proc plate_bars {x1 y1 y2 columns} {
    set tabs {}
    set strips {}
    for {set k 0} {$k < $columns} {incr k} {
        lappend tabs [expr {$x1 + 15.2 + 33.06 * $k}]
        lappend strips [expr {$x1 + 31.34 + 33.06 * $k}]
    }
    foreach x $tabs {
        r m4 [fmt [expr {$x - 0.65}]] [fmt [expr {$y2 - 1.0}]] [fmt [expr {$x + 0.65}]] [fmt [expr {$y2 + 2.9}]]
    }
    foreach x $strips {
        r m4 [fmt [expr {$x + 0.02}]] [fmt [expr {$y1 - 1.5}]] [fmt [expr {$x + 0.5}]] [fmt [expr {$y1 + 0.12}]]
    }
    r m4 [fmt [expr {[lindex $strips 0] - 33.06}]] [fmt [expr {$y1 - 3.0}]] [fmt [expr {[lindex $strips end] + 0.52}]] [fmt [expr {$y1 - 1.5}]]
    return [list $tabs $strips $y2]
}

# offset capacitor: vg on a metal5 bar over the top plates, vb on the metal4 bar below
lassign [plate_bars $COFF_X1 0.0 $COFF_TOP 13] tabs strips top
foreach x $tabs {
    r via4 [fmt [expr {$x - 0.6}]] [fmt [expr {$top + 1.4}]] [fmt [expr {$x + 0.6}]] [fmt [expr {$top + 2.7}]]
}
set bar_y1 [expr {$top + 1.1}]
set bar_y2 [expr {$top + 3.1}]
r m5 [fmt [expr {$VGX - 0.3}]] [fmt $bar_y1] [fmt [expr {[lindex $tabs end] + 1.0}]] [fmt $bar_y2]
r m2 [fmt $VGX] [fmt [expr {$ROWS * $PY + 2.53}]] [fmt [expr {$VGX + 1.0}]] [fmt [expr {$bar_y1 + 0.2}]]
r m2 [fmt [expr {$VGX - 0.2}]] [fmt [expr {$bar_y1 + 0.2}]] [fmt [expr {$VGX + 1.2}]] [fmt [expr {$bar_y2 - 0.2}]]
r via2 [fmt [expr {$VGX - 0.1}]] [fmt [expr {$bar_y1 + 0.3}]] [fmt [expr {$VGX + 1.1}]] [fmt [expr {$bar_y2 - 0.3}]]
r m3 [fmt [expr {$VGX - 0.2}]] [fmt [expr {$bar_y1 + 0.2}]] [fmt [expr {$VGX + 1.2}]] [fmt [expr {$bar_y2 - 0.2}]]
r via3 [fmt [expr {$VGX}]] [fmt [expr {$bar_y1 + 0.4}]] [fmt [expr {$VGX + 1.0}]] [fmt [expr {$bar_y2 - 0.4}]]
r via4 [fmt [expr {$VGX - 0.1}]] [fmt [expr {$bar_y1 + 0.3}]] [fmt [expr {$VGX + 1.1}]] [fmt [expr {$bar_y2 - 0.3}]]
set vb_bar [list [expr {[lindex $strips 0] - 33.06}] -3.0 [expr {[lindex $strips end] + 0.52}] -1.5]

# compensation capacitor: o and vss up to their tracks on metal4
set CC_X1 [expr {$CLAMP_X1 + 2.0}]
set CC_Y1 [expr {$CC_Y2 - 32.0}]
lassign [plate_bars $CC_X1 $CC_Y1 $CC_TOP 3] tabs strips top
r m4 [fmt [expr {[lindex $tabs 0] - 0.65}]] [fmt [expr {$top + 2.2}]] [fmt [expr {[lindex $tabs end] + 0.65}]] [fmt [expr {$top + 2.9}]]
foreach {net x} [list o [lindex $tabs 0] vss [expr {$CLAMP_X1 + 0.6}]] {
    set t $track($net)
    set y0 [expr {$net eq "o" ? $top + 2.2 : $CC_Y1 - 3.0}]
    r m4 [fmt [expr {$x - 0.3}]] [fmt $y0] [fmt [expr {$x + 0.3}]] [fmt [expr {$t + 0.3}]]
    r via3 [fmt [expr {$x - 0.16}]] [fmt [expr {$t - 0.16}]] [fmt [expr {$x + 0.16}]] [fmt [expr {$t + 0.16}]]
}
r m4 [fmt [expr {$CLAMP_X1 + 0.3}]] [fmt [expr {$CC_Y1 - 3.0}]] [fmt [expr {[lindex $strips 0] + 0.52}]] [fmt [expr {$CC_Y1 - 1.5}]]

# strap squares and resistance, pins to fingers
set fingers [expr {$COLUMNS * $ROWS}]
set vin_w [expr {$NX2 - $NX1 + 1.0}]
set vin_h [expr {$VIN_Y2 - $AY1}]
set vin_sq [expr {$vin_h / $vin_w}]
set out_w [expr {$PLATE_X2 - $PLATE_X1}]
set out_h [expr {$PLATE_Y2 - $PLATE_Y1}]
set rib [expr {$PX - 1.98}]
set out_sq [expr {$out_h / $out_w * ((($DT - $DB + 0.8) / $PY) * $PX / $rib + (1.0 - ($DT - $DB + 0.8) / $PY))}]
set via_drain [expr {4.5 / 13 + 3.41 / 10 + 3.41 / 10 + 0.38 / 2}]
set via_source [expr {4.5 / 13 + 3.41 / 10 + 3.41 / 10}]
set r_vin [expr {$vin_sq * 0.0285}]
set r_out [expr {$out_sq * 0.047}]
set r_via [expr {($via_drain + $via_source) / $fingers}]
puts [format "strap vin metal5 plate: %.1f x %.1f um, %.2f squares, %.3f Ohm end to end" $vin_w $vin_h $vin_sq $r_vin]
puts [format "strap vout metal4 plate with drain holes: %.1f x %.1f um, %.2f squares, %.3f Ohm end to end" $out_w $out_h $out_sq $r_out]
puts [format "strap via stacks: %.2f Ohm drain and %.2f Ohm source a finger, %.4f Ohm over %d fingers" $via_drain $via_source $r_via $fingers]
puts [format "strap total: %.3f Ohm to the farthest finger, %.3f Ohm for a spread load" [expr {$r_vin + $r_out + $r_via}] [expr {($r_vin + $r_out) / 3.0 + $r_via}]]

# inner nets keep their schematic names in the extraction
foreach net {nb tail p1 p2 q o} {
    box values [fmt [expr {$CLAMP_X1 + 0.5}]]um [fmt [expr {$track($net) - 0.2}]]um [fmt [expr {$CLAMP_X1 + 0.9}]]um [fmt [expr {$track($net) + 0.2}]]um
    label $net FreeSans 0.5um 0 0 0 c m3
}
box values [fmt [expr {$CLAMP_X2 + 1.0}]]um [fmt [expr {$SENSE_Y - 0.3}]]um [fmt [expr {$CLAMP_X2 + 1.4}]]um [fmt [expr {$SENSE_Y + 0.3}]]um
label sense FreeSans 0.5um 0 0 0 c m3

# ports, in the schematic's order
label_on vin m5 [fmt [expr {$NX1 + 2}]] [fmt [expr {$VIN_Y2 - 2}]] [fmt [expr {$NX2 - 2}]] [fmt $VIN_Y2]
label_on vss m3 [fmt $CLAMP_X1] [fmt [expr {$track(vss) - 0.2}]] [fmt [expr {$CLAMP_X1 + 0.4}]] [fmt [expr {$track(vss) + 0.2}]]
label_on vout m4 [fmt [expr {$PLATE_X1 + 2}]] [fmt $PLATE_Y1] [fmt [expr {$PLATE_X2 - 2}]] [fmt [expr {$PLATE_Y1 + 0.5}]]
label_on vg m2 [fmt $VGX] [fmt [expr {$PY + 3.0}]] [fmt [expr {$VGX + 1.0}]] [fmt [expr {$PY + 4.0}]]
label_on vb m4 {*}[lmap v $vb_bar {fmt $v}]
foreach net {isns ib_clamp enable} {
    label_on $net m3 [fmt $CLAMP_X1] [fmt [expr {$track($net) - 0.2}]] [fmt [expr {$CLAMP_X1 + 0.4}]] [fmt [expr {$track($net) + 0.2}]]
}

select top cell
puts "ldo_core box [box values]"
save ldo_core
writeall force
gds write $out
quit -noprompt
