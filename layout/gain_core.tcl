set devices [lindex $argv end-1]
set output [lindex $argv end]

gds readonly true
gds rescale false
foreach cell {npn_8 npn_4 npn_2 rppd_re rppd_rer rppd_rb rppd_rc3 rppd_rsh rppd_rc
              rppd_rhc rppd_rpd cmim_cb cmim_pad cmim_chc cmim_cbr cmim_cv nmoshv_md nmoshv_mdc ptap ptap_md} {
    gds read $devices/$cell.gds
}
load gain_core
units microns
drc off

# drawing helpers, all in um

proc place {cell x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# metals lo to hi over the box, and every via between them inside it
proc stack {lo hi x1 y1 x2 y2} {
    set metals {m1 m2 m3 m4 m5 m6 m7}
    set vias {via1 via2 via3 via4 via5 via6}
    set inset {0.05 0.05 0.05 0.05 0.35 0.1}
    set first [lsearch $metals $lo]
    set last [lsearch $metals $hi]
    for {set i $first} {$i <= $last} {incr i} {
        rect [lindex $metals $i] $x1 $y1 $x2 $y2
    }
    for {set i $first} {$i < $last} {incr i} {
        set d [lindex $inset $i]
        rect [lindex $vias $i] [expr {$x1 + $d}] [expr {$y1 + $d}] [expr {$x2 - $d}] [expr {$y2 - $d}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.5um 0 0 0 c $layer
}

set pitch 156.0
set bay_edge 96.0
set top 72.0

# gain cells

for {set k 0} {$k < 4} {incr k} {
    set n [expr {$k + 1}]
    set x [expr {$k * $pitch}]

    # replica site, Q1 and its emitter resistor
    place npn_2 [expr {$x + 9.7}] 8
    place npn_8 [expr {$x + 66}] 8
    place rppd_re [expr {$x + 26.3}] 15
    place ptap [expr {$x + 21}] 17

    # Q1 emitter to RE, by hand from the kit's typical ITF (M2 to M5 0.088 ohm/sq,
    # via1 to via4 9 ohm a cut): via2 on the emitter, 105 cuts, 86 mohm; M3 to M5 run
    # and spread along RE, 21 mohm; via2 into the M2 sheet, 864 cuts, 10 mohm; via1
    # row on RE's contact, 168 cuts, 54 mohm. Emitter to RE 0.17 ohm.
    stack m2 m3 [expr {$x + 65.175}] 7.315 [expr {$x + 79.775}] 8.67
    stack m3 m5 [expr {$x + 26.3}] 5.0 [expr {$x + 80}] 11.0
    stack m3 m5 [expr {$x + 26.3}] 11.0 [expr {$x + 95.3}] 12.0
    stack m2 m5 [expr {$x + 26.3}] 12.0 [expr {$x + 95.3}] 14.97
    rect via1 [expr {$x + 26.42}] 14.62 [expr {$x + 95.18}] 14.82

    # RE to the cell's ground sheet: via1 row of 168 cuts, 54 mohm. Q1 path 0.22 ohm.
    stack m2 m5 [expr {$x - ($k == 0 ? 5.0 : -1.0)}] 15.53 [expr {$x + 95.5}] 20.0
    rect via1 [expr {$x + 26.42}] 15.68 [expr {$x + 95.18}] 15.88
    rect via1 [expr {$x + 21.2}] 17.2 [expr {$x + 21.8}] 17.8

    if {$k == 2} {
        # replica path at four times Q1's: via2 on the emitter, 21 cuts, 0.43 ohm;
        # sheet 12 mohm; via2 into the M2 sheet, 216 cuts, 42 mohm; via1 rows of 42
        # cuts on both contacts of Re, 0.21 ohm each. Qr path 0.91 ohm, 4.1 times Q1's.
        place rppd_rer [expr {$x + 2}] 15
        stack m2 m3 [expr {$x + 9.05}] 7.315 [expr {$x + 12.1}] 8.67
        stack m3 m5 [expr {$x + 2}] 5.0 [expr {$x + 19.25}] 12.0
        stack m2 m5 [expr {$x + 2}] 12.0 [expr {$x + 19.25}] 14.97
        rect via1 [expr {$x + 2.12}] 14.62 [expr {$x + 19.13}] 14.82
        rect via1 [expr {$x + 2.12}] 15.68 [expr {$x + 19.13}] 15.88

        # replica base to idac, collector to rc
        rect m1 [expr {$x + 10.325}] 0.6 [expr {$x + 10.925}] 6.98
        stack m1 m3 [expr {$x + 10.2}] 0.6 [expr {$x + 11.05}] 1.4
        rect m1 [expr {$x + 3.0}] 9.02 [expr {$x + 8.9}] 9.46
        rect m1 [expr {$x + 3.0}] 2.9 [expr {$x + 3.6}] 9.46
        stack m1 m3 [expr {$x + 2.9}] 2.9 [expr {$x + 3.7}] 4.1
    } else {
        # dummy with every terminal on vss
        stack m2 m3 [expr {$x + 8.875}] 7.315 [expr {$x + 12.375}] 8.67
        stack m3 m5 [expr {$x + 2}] 5.0 [expr {$x + 19.25}] 15.6
        rect m1 [expr {$x + 10.325}] 5.0 [expr {$x + 10.925}] 6.98
        stack m1 m3 [expr {$x + 10.2}] 5.0 [expr {$x + 11.05}] 6.0
        rect m1 [expr {$x + 4.4}] 9.02 [expr {$x + 8.9}] 9.46
        stack m1 m3 [expr {$x + 3.5}] 8.7 [expr {$x + 4.5}] 9.8
    }

    # base tap to the south edge
    rect m1 [expr {$x + 71.75}] 3.2 [expr {$x + 73.25}] 6.98
    stack m1 m2 [expr {$x + 71.75}] 3.2 [expr {$x + 73.25}] 4.4
    pin b$n m2 [expr {$x + 71.75}] 0 [expr {$x + 73.25}] 4.4

    # Q1 collector to the bay edge
    rect m1 [expr {$x + 79.8}] 9.02 [expr {$x + 83}] 9.46
    stack m1 m2 [expr {$x + 82.5}] 8.5 [expr {$x + 92}] 10.1
    pin m${n}a m2 [expr {$x + 92}] 8.5 [expr {$x + $bay_edge}] 10.1

    # cascode and steering pairs, interdigitated Q2A Q3A Q2B Q3B
    set q2 [list [expr {$x + 60}] [expr {$x + 79.1}]]
    set q3 [list [expr {$x + 69.55}] [expr {$x + 88.65}]]
    foreach origin [concat $q2 $q3] {
        place npn_2 $origin 27
    }
    pin m${n}b m2 [expr {$x + 59.075}] 26.215 [expr {$x + $bay_edge}] 27.77

    # bases: b2 on M2 to CB2, b3 on M3 to CB3
    foreach origin $q2 {
        rect m1 [expr {$origin + 0.625}] 22.0 [expr {$origin + 1.225}] 25.98
        stack m1 m2 [expr {$origin + 0.625}] 22.0 [expr {$origin + 1.225}] 23.0
    }
    foreach origin $q3 {
        rect m1 [expr {$origin + 0.625}] 21.0 [expr {$origin + 1.225}] 25.98
        stack m1 m2 [expr {$origin + 0.625}] 21.0 [expr {$origin + 1.225}] 21.5
    }
    rect m2 [expr {$x + 10}] 22.0 [expr {$x + 81}] 23.0
    rect m2 [expr {$x + 69.9}] 21.0 [expr {$x + 90}] 21.5
    stack m2 m3 [expr {$x + 69.9}] 21.0 [expr {$x + 71.2}] 21.5
    rect m3 [expr {$x + 44}] 21.0 [expr {$x + 71.2}] 21.5

    place cmim_cb [expr {$x + 1.5}] 24
    place cmim_cb [expr {$x + 29.5}] 24
    stack m2 m6 [expr {$x + 10}] 21.2 [expr {$x + 11.64}] 22.84
    rect m6 [expr {$x + 10}] 21.2 [expr {$x + 11.64}] 26.0
    stack m3 m6 [expr {$x + 44}] 20.6 [expr {$x + 45.64}] 22.24
    rect m6 [expr {$x + 44}] 20.6 [expr {$x + 45.64}] 26.0

    # caps' bottom plates to the ground sheet and the ground bus
    rect m5 [expr {$x + 20}] 20.0 [expr {$x + 26}] 23.5
    rect m5 [expr {$x + 32}] 20.0 [expr {$x + 40}] 23.5
    rect m5 [expr {$x + 20}] 50.5 [expr {$x + 26}] 65.0
    rect m5 [expr {$x + 32}] 50.5 [expr {$x + 40}] 65.0

    # base resistors north of the caps
    place rppd_rb [expr {$x + 14}] 53
    place rppd_rb [expr {$x + 48}] 53
    stack m1 m6 [expr {$x + 10}] 51.2 [expr {$x + 11.64}] 52.84
    rect m6 [expr {$x + 10}] 48.0 [expr {$x + 11.64}] 52.84
    rect m1 [expr {$x + 10}] 52.4 [expr {$x + 14.98}] 52.87
    rect m1 [expr {$x + 14.2}] 53.63 [expr {$x + 14.8}] 59.0
    stack m1 m3 [expr {$x + 14.0}] 58.0 [expr {$x + 15.0}] 59.0
    stack m1 m6 [expr {$x + 44}] 51.2 [expr {$x + 45.64}] 52.84
    rect m6 [expr {$x + 44}] 48.0 [expr {$x + 45.64}] 52.84
    rect m1 [expr {$x + 44}] 52.4 [expr {$x + 48.98}] 52.87
    rect m1 [expr {$x + 48.2}] 53.63 [expr {$x + 48.8}] 61.0
    stack m1 m3 [expr {$x + 48.0}] 60.0 [expr {$x + 49.0}] 61.0

    # collectors: c3 on a lower M2 bar to RC3, coll on an upper one
    foreach origin $q3 {
        rect m1 [expr {$origin + 0.625}] 28.46 [expr {$origin + 1.225}] 32.3
        stack m1 m2 [expr {$origin + 0.625}] 31.8 [expr {$origin + 1.225}] 32.3
    }
    foreach origin $q2 {
        rect m1 [expr {$origin + 0.625}] 28.46 [expr {$origin + 1.225}] 33.8
        stack m1 m2 [expr {$origin + 0.625}] 33.3 [expr {$origin + 1.225}] 33.8
    }
    rect m2 [expr {$x + 69.9}] 31.8 [expr {$x + 89.3}] 32.3
    rect m2 [expr {$x + 60.5}] 33.3 [expr {$x + 80.4}] 33.8

    place rppd_rc3 [expr {$x + 84}] 36
    rect m1 [expr {$x + 84.5}] 31.8 [expr {$x + 85.5}] 35.87
    stack m1 m2 [expr {$x + 84.5}] 31.8 [expr {$x + 85.5}] 32.3
    rect m1 [expr {$x + 84.5}] 38.33 [expr {$x + 85.5}] 57.0
    stack m1 m3 [expr {$x + 84.5}] 55.5 [expr {$x + 85.5}] 57.0

    # collector tap and its padding capacitor
    place cmim_pad [expr {$x + 66}] 40
    rect m2 [expr {$x + 61.0}] 33.3 [expr {$x + 62.64}] 70.0
    stack m2 m6 [expr {$x + 61.0}] 40.0 [expr {$x + 62.64}] 41.64
    rect m6 [expr {$x + 61.0}] 40.0 [expr {$x + 67.5}] 41.64
    rect m5 [expr {$x + 68}] 46.0 [expr {$x + 70}] 65.0
    pin c$n m2 [expr {$x + 61.0}] 70.0 [expr {$x + 62.64}] $top
}

# bias mirror, west of the row

place nmoshv_md -44 6
place nmoshv_mdc -50 6
place npn_4 -70 26
place rppd_rc -84 8
place rppd_rsh -58 18
place rppd_rpd -58 30
place rppd_rhc -54 36
place cmim_chc -40 30
place cmim_cbr -150 5
place cmim_cv -218 2
place cmim_cv -286 2
place cmim_cv -354 2
# one vss sheet under the vbb capacitors, because a slot between bottom plates
# this wide must be 0.6 um (M5.f) and the plates are drawn 0.3 um apart
rect m5 -354.6 1.4 -89.4 65.0
place ptap -4.5 7

# substrate tie along Md, on the ground bar, which keeps every part of the
# pull-down's diffusion within the 20 um of LU.b (the farthest is 14.5 um away)
place ptap_md -35.5 6
rect m1 -35.5 5.2 -34.5 6.0

# pull-down: Md sources down to the ground bar, Md drains and Mdc sources up to
# one bar, Mdc drains down to vbb, gate bars under Md and over Mdc
for {set i 0} {$i <= 3} {incr i} {
    set left [expr {-44 + 0.07 + 2.38 * $i}]
    if {$i % 2 == 0} {
        rect m1 $left 26.0 [expr {$left + 0.16}] 27.4
    } else {
        rect m1 $left 4.6 [expr {$left + 0.16}] 6.0
    }
    set left [expr {-50 + 0.07 + 0.88 * $i}]
    if {$i % 2 == 0} {
        rect m1 $left 4.6 [expr {$left + 0.16}] 6.0
    } else {
        rect m1 $left 26.0 [expr {$left + 0.16}] 27.4
    }
}
rect m1 -41.55 4.6 -3.5 5.2
rect m1 -49.05 26.9 -39.01 27.4
rect poly -45.0 5.32 -36.9 5.82
rect poly -45.6 5.22 -44.5 5.92
rect m1 -45.6 5.22 -44.5 5.92
rect pc -45.2 5.42 -44.9 5.72
rect m1 -45.6 3.6 -45.0 5.22
rect m1 -82.3 3.6 -45.0 4.1
rect m1 -82.3 3.6 -81.7 8.18
pin nbias m1 -82.3 8.18 -81.1 8.68
rect poly -51.0 26.18 -47.4 26.68
rect poly -51.6 26.08 -50.5 26.78
rect m1 -51.6 26.08 -50.5 26.78
rect pc -51.2 26.28 -50.9 26.58
rect m1 -51.6 14.18 -51.0 26.08
rect m1 -81.1 14.18 -51.0 14.68
pin ncas m1 -82.3 14.18 -81.1 14.68

# pull-down sources and the mirror's tap to the first cell's ground sheet
stack m1 m2 -5 4.6 -3.5 5.2
rect m2 -5 4.6 -3.5 15.6
rect m1 -4.42 5.2 -3.58 7.1
stack m1 m2 -4.4 7.1 -3.6 7.9

# vbb: Mdc drains, Qh emitter, Rsh and Rpd, and the vbb capacitors over TopMetal2
rect m1 -60.6 4.6 -48.01 5.2
stack m1 m2 -60.6 4.6 -59.4 5.2
rect m2 -60.6 5.2 -59.4 19.8
stack m1 m2 -60.6 19.8 -59.4 20.2
rect m2 -88.5 15.3 -66 16.3
rect m2 -88.5 8 -86.5 16.3
rect m2 -68 15.3 -66 26.77
pin vbb m2 -68 18 -66 19
stack m2 m6 -88.5 8 -84.5 12
stack m6 m7 -88.5 8 -84.5 12
rect m7 -160 8 -84.5 12
stack m6 m7 -160 8 -156 12
rect m6 -353 30 -152.5 36

# Rsh: idac below, vbb above; Rpd: vbb below, vss above
rect m2 -57.3 0.6 -56.7 17.9
stack m1 m2 -57.6 17.57 -56.4 17.87
stack m2 m3 -57.4 0.6 -56.6 1.4
rect m1 -66 19.8 -56 20.2
stack m1 m2 -68 19.8 -65.8 20.2
rect m1 -57.5 20.17 -56.5 29.87
rect m1 -57.5 34.0 -56.5 36.5
stack m1 m5 -58 35 -56 36.5
rect m5 -58 35 -56 65

# iref: Qh base, Rc, Cb
rect m1 -86.36 24.5 -70.9 24.98
stack m1 m6 -88 24.0 -86.36 25.64
rect m6 -91 24.0 -86.36 25.64
pin iref m1 -80 24.5 -79 24.98
rect m1 -84 15.53 -83.4 24.98

# rc: Rc to the replica collector
rect m1 -84 3.0 -83.4 7.87
stack m1 m3 -84.1 2.9 -83.3 4.1

# hc: Qh collector, Rhc, Chc
stack m1 m2 -70.8 27.02 -69.9 27.46
rect m2 -70.8 27.02 -52.5 27.7
stack m1 m2 -53.5 27.02 -52.5 27.7
rect m1 -53.5 27.02 -52.5 35.87
stack m1 m6 -46 31 -44.36 32.64
rect m6 -46 31 -39 32.64
rect m1 -53.5 31.2 -44.36 31.8
rect m1 -52.5 39.07 -51.5 63.5
stack m1 m3 -52.5 62 -51.5 63.5
rect m5 -30 60 -20 65

# buses along the north edge; idac and rc along the south, 370 um side by side,
# with a vss line on M3 between them. Without it the two M3 wires coupled 31 fF
# from the replica's base to its collector, across the bias loop, and the code
# step of the extracted core overshot 12% against 3% on the schematic.
set east [expr {4 * $pitch}]
pin vcas m3 0 58 $east 59
pin vsw m3 0 60 $east 61
pin vq m3 0 55.5 $east 57.0
pin vcc m3 -53 62 $east 63.5
stack m4 m5 -355 65 $east 70
pin vss m5 -355 65 $east 70
pin idac m3 -57.4 0.6 [expr {2 * $pitch + 11.05}] 1.4
rect m3 -84.1 3.0 [expr {2 * $pitch + 3.7}] 4.0
rect m3 -60.0 1.8 [expr {2 * $pitch + 11.05}] 2.6
# the shield reaches the dummies' vss sheets by M4 over rc, in cells 1 and 2
foreach x [list 0.0 $pitch] {
    stack m3 m4 [expr {$x + 5}] 1.8 [expr {$x + 6}] 2.6
    rect m4 [expr {$x + 5}] 1.8 [expr {$x + 6}] 5.5
}

select top cell
gds write $output
quit -noprompt
