set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
cd $out

# start from no cells: load would otherwise read the last run's views
foreach view [glob -nocomplain *.mag] { file delete $view }
units microns
drc off
crashbackups stop

# HELPERS

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc area {x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# via centred at x y, w by h, using the kit's via drawing (metal end caps included)
proc via {n x y {w 0.2} {h 0.2}} {
    set x [snap $x]
    set y [snap $y]
    area [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
    kitvia $n
}

# the kit's via procedures read the box in internal units
proc kitvia {n} {
    units internal
    sg13g2::via${n}_draw
    units microns
}

proc stack {from to x y {w 0.2} {h 0.2}} {
    for {set n $from} {$n < $to} {incr n} { via $n $x $y $w $h }
}

proc device {cell generator params} {
    load $cell
    box values 0 0 0 0
    sg13g2::${generator}_draw [dict merge [sg13g2::${generator}_defaults] $params]
    save $cell
}

# place a cell with its origin at x y
proc place {cell x y} {
    load csa_core
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x $y
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
}

# DEVICES
# Finger width is the total width over the finger count.

device m1_group sg13_hv_nmos {w 10 l 0.45 nf 120 guard 1 conn_gates 1 viagate 0 doports 0}
device cc_array cap_cmim {w 70.7 l 70.7 nx 4 ny 4 doports 0}
device cf_array cap_cmim {w 27.08 l 27.08 nx 2 ny 2 doports 0}
device mf sg13_hv_pmos {w 0.5 l 40 guard 1 doports 0}
device mp sg13_hv_pmos {w 0.5 l 140 guard 1 doports 0}
device mrn sg13_hv_nmos {w 2 l 0.45 guard 1 doports 0}
device mrp sg13_hv_pmos {w 4 l 0.4 guard 1 doports 0}
device mwn sg13_hv_nmos {w 1 l 0.45 guard 1 doports 0}
device mwp sg13_hv_pmos {w 2 l 0.4 guard 1 doports 0}
device rr rppd {w 0.5 l 38.5 bar 0 doports 0}

load csa_core

# INPUT DEVICE
# Eight groups in one column, strips at a 0.83 um pitch. The inner (odd) strips
# are the drain, so the outer strips and the ring side carry the source.

set pitch 12.6
set strips 121
for {set group 0} {$group < 8} {incr group} {
    set cy [expr {$group * $pitch}]
    place m1_group 0 $cy
    for {set i 0} {$i < $strips} {incr i} {
        set x [expr {-49.8 + 0.83 * $i}]
        if {$i % 2} {
            via 2 $x [expr {$cy + 2.5}] 0.2 3.0
        } else {
            via 2 $x [expr {$cy - 2.5}] 0.2 3.0
        }
    }
    rect m3 -49.3 [expr {$cy + 0.9}] 49.3 [expr {$cy + 4.1}]
    rect m3 -50.05 [expr {$cy - 4.1}] 50.05 [expr {$cy - 0.9}]

    # source strips to the group's ring
    rect m1 -50.7 [expr {$cy - 3}] -49.8 [expr {$cy + 3}]
    rect m1 49.8 [expr {$cy - 3}] 50.7 [expr {$cy + 3}]

    foreach x {-33 -11 11 33} { via 3 $x [expr {$cy + 2.5}] 2.4 2.6 }
    foreach x {-44 0 44} { via 3 $x [expr {$cy - 2.5}] 2.4 2.6 }
    # gate taps sit midway between two strips, clear of the strips' Metal2
    foreach x {-21.995 21.995} {
        foreach y [list [expr {$cy + 5.22}] [expr {$cy - 5.22}]] {
            via 1 $x $y
            set away [expr {$y > $cy ? 0.7 : -0.7}]
            rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y + $away}]
            via 2 $x $y
            rect m3 [expr {$x - 0.4}] [expr {$y - 0.15}] [expr {$x + 0.4}] [expr {$y + 0.15}]
            via 3 $x $y
        }
    }
}
set top [expr {7 * $pitch}]

# column buses
foreach x {-33 -11 11 33} { rect m4 [expr {$x - 1.5}] -6 [expr {$x + 1.5}] 98.5 }
foreach x {-44 0 44} { rect m4 [expr {$x - 1.5}] -11 [expr {$x + 1.5}] [expr {$top + 5}] }
foreach x {-21.995 21.995} { rect m4 [expr {$x - 1.5}] -6 [expr {$x + 1.5}] 103 }

# drain and source joins
rect m3 -36 96 36 98.5
foreach x {-33 -11 11 33} { via 3 $x 97.25 2.4 2.0 }
pin D m3 -36 96 36 98.5
rect m3 -60 -11 47 -8.5
foreach x {-44 0 44} { via 3 $x -9.75 2.4 2.0 }
pin VSSA m3 -47 -11 47 -8.5

# gate to the Cc plates
rect m5 -25 100 70 103
foreach x {-21.995 21.995} { via 4 $x 101.5 2.4 2.4 }

# COUPLING CAPACITOR
# Columns of the array are joined here, bottom plates (G) as one Metal5 sheet.

set ccx 204.7
set ccy 135
place cc_array $ccx $ccy
foreach gap {-72.5 0 72.5} {
    set x [expr {$ccx + $gap}]
    rect m5 [expr {$x - 0.6}] [expr {$ccy - 144}] [expr {$x + 0.6}] [expr {$ccy + 144}]
    foreach row {-108.75 -36.25 36.25 108.75} {
        set y [expr {$ccy + $row}]
        rect m6 [expr {$x - 6}] [expr {$y - 2}] [expr {$x + 6}] [expr {$y + 2}]
    }
}

# FEEDBACK CAPACITOR

set cfx -21.5
set cfy 142
place cf_array $cfx $cfy
rect m5 [expr {$cfx - 0.6}] [expr {$cfy - 28}] [expr {$cfx + 0.6}] [expr {$cfy + 28}]
foreach row {-14.44 14.44} {
    set y [expr {$cfy + $row}]
    rect m6 [expr {$cfx - 6}] [expr {$y - 2}] [expr {$cfx + 6}] [expr {$y + 2}]
}

# IN from the Cc top plates to the Cf bottom plates
rect m5 6 120 12 135
box values 9.5 127 10.5 128
kitvia 5
rect m6 9 125 70 130

# FB from the Cf top plates up to the switch row
rect m6 -45 150 -41 297

# SWITCH ROW
# Every terminal drops on Metal2 to its own Metal3 track below the row.

set track(FB) 296
set track(IN) 294
set track(RMID) 292
set track(G) 290
set track(VSRV) 288
set track(VDDA) 286
set track(VSSA) 284
set row 305

foreach {net x1 x2} {FB -44 210 IN -40 210 RMID -41 210 G -40 210 VSRV -40 215 VDDA -40 215 VSSA -58.2 210} {
    rect m3 $x1 [expr {$track($net) - 0.3}] $x2 [expr {$track($net) + 0.3}]
}
pin FB m3 -44 295.7 -30 296.3
pin IN m3 -20 293.7 -5 294.3
pin VSRV m3 200 287.7 215 288.3
pin VDDA m3 200 285.7 215 286.3

proc drop {net x y} {
    rect m2 [expr {$x - 0.15}] $::track($net) [expr {$x + 0.15}] $y
    via 2 $x $::track($net)
}

# source or drain: out by 0.5 um on Metal2, clear of the lower gate contact, then down
proc terminal {net x y dx} {
    set out [expr {$x + $dx}]
    rect m2 [expr {min($x, $out) - 0.15}] [expr {$y - 0.15}] [expr {max($x, $out) + 0.15}] [expr {$y + 0.15}]
    drop $net $out $y
}

# ring tap: a Metal1 spur out of the ring's side, then down
proc ring {net x1 x2 y} {
    rect m1 [expr {min($x1, $x2) - 0.1}] [expr {$y - 0.12}] [expr {max($x1, $x2) + 0.1}] [expr {$y + 0.12}]
    via 1 $x2 $y
    rect m2 [expr {$x2 - 0.3}] [expr {$y - 0.3}] [expr {$x2 + 0.3}] [expr {$y + 0.3}]
    drop $net $x2 $y
}

# upper contact carries the pin, the lower one a Metal2 pad for the minimum area
proc gate {net x y} {
    pin $net m2 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$y + 4}]
    rect m2 [expr {$x - 0.115}] [expr {$::row - ($y - $::row) - 0.55}] [expr {$x + 0.115}] [expr {$::row - ($y - $::row)}]
}

# FB stack onto the Cf top plates
rect m5 -44 295 -42 297
box values -43.5 295.5 -42.5 296.5
kitvia 5
via 4 -43 296 0.6 0.6
via 3 -43 296 0.6 0.6

# reset resistor
set x -40
place rr $x 325
drop IN $x [expr {325 - 19.53}]
via 1 [expr {$x - 0.9}] [expr {325 - 20.24}]
rect m2 [expr {$x - 1.2}] [expr {325 - 20.54}] [expr {$x - 0.6}] [expr {325 - 19.94}]
drop VSSA [expr {$x - 0.9}] [expr {325 - 20.24}]
rect m2 [expr {$x - 0.15}] [expr {325 + 19.38}] [expr {$x + 2.2}] [expr {325 + 19.68}]
rect m2 [expr {$x + 1.9}] $track(RMID) [expr {$x + 2.2}] [expr {325 + 19.68}]
via 2 [expr {$x + 2.05}] $track(RMID)

# reset switch
set x -30
place mrn $x $row
terminal FB [expr {$x - 0.415}] $row -0.5
terminal RMID [expr {$x + 0.415}] $row 0.5
ring VSSA [expr {$x - 0.925}] [expr {$x - 2.1}] $row
gate RST $x [expr {$row + 1.22}]

set x -24
place mrp $x $row
terminal FB [expr {$x - 0.39}] $row -0.5
terminal RMID [expr {$x + 0.39}] $row 0.5
ring VDDA [expr {$x - 0.9}] [expr {$x - 2.1}] $row
gate RSTB $x [expr {$row + 2.22}]

# feedback transistor, body on IN where the drain lead crosses its ring
set x 10
place mf $x $row
terminal IN [expr {$x - 20.19}] $row -0.5
terminal FB [expr {$x + 20.19}] $row 0.5
via 1 [expr {$x - 20.69}] [expr {$row - 0.84}]
gate VGF $x [expr {$row + 0.47}]

# gate pseudo-resistor, body on G where the drain lead crosses its ring
set x 115
place mp $x $row
terminal G [expr {$x - 70.19}] $row -0.5
terminal VSRV [expr {$x + 70.19}] $row 0.5
via 1 [expr {$x - 70.69}] [expr {$row - 0.84}]
gate VGREP $x [expr {$row + 0.47}]

# WAKE switch
set x 196
place mwn $x $row
terminal VSRV [expr {$x - 0.415}] $row -0.5
terminal G [expr {$x + 0.415}] $row 0.5
ring VSSA [expr {$x - 0.925}] [expr {$x - 2.1}] $row
gate WAKE $x [expr {$row + 0.72}]

set x 204
place mwp $x $row
terminal VSRV [expr {$x - 0.39}] $row -0.5
terminal G [expr {$x + 0.39}] $row 0.5
ring VDDA [expr {$x - 0.9}] [expr {$x - 2.1}] $row
gate WAKEB $x [expr {$row + 1.22}]

# row tracks to the plates
# IN lands on the top plates' column strap at x = 96
via 3 96 $track(IN) 0.6 0.6
rect m4 95.5 282.5 96.5 294.3
rect m5 95 282.2 97 284.2
box values 95.5 282.7 96.5 283.7
kitvia 5
via 4 96 283.2 0.6 0.6
rect m6 95 270 97 284

via 3 120 $track(G) 0.6 0.6
rect m4 119.5 276.5 120.5 290.3
via 4 120 277 0.6 0.6

# GUARD RING
# Substrate ring around the core, tied to VSSA at both joins.

box values -58 -18 356 352
sg13g2::subconn_guard_draw
foreach y [list -9.75 $track(VSSA)] {
    stack 1 3 -58 $y
    rect m2 -58.3 [expr {$y - 0.3}] -57.7 [expr {$y + 0.3}]
}

# OUTPUT
select top cell
puts "csa_core bbox [box values]"
save csa_core
gds write csa_core.gds
quit -noprompt
