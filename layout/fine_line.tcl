# ------------------------------------------------------------------
# fine_line.tcl   fine line from the kit's device generators
# ------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/fine_line.tcl

set out   [expr {[info exists env(FINE_LINE_GDS)] ? $env(FINE_LINE_GDS) : "build/layout/fine_line.gds"}]
set pitch 5.70

# ------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc label_at {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

proc port_at {name index layer x1 y1 x2 y2} {
    label_at $name $layer $x1 $y1 $x2 $y2
    port make $index
}

# device from the kit's generator, centred on x y, bare gate ends
proc device {name type w l nf x y} {
    set cell [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf \
                  guard 0 topc 0 botc 0 doports 0 viasrc 0 viadrn 0 viagate 0]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $name
}

proc polycont {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m1   [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
    rect pc   [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# metal 1 end caps along x; metal 2 end caps along y, or along x with h
proc via1 {x y {cap v}} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    if {$cap eq "h"} {
        rect m2 [expr {$x - 0.145}] [expr {$y - 0.10}] [expr {$x + 0.145}] [expr {$y + 0.10}]
    } else {
        rect m2 [expr {$x - 0.10}] [expr {$y - 0.145}] [expr {$x + 0.10}] [expr {$y + 0.145}]
    }
    rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

proc via2 {x y} {
    rect m2   [expr {$x - 0.10}]  [expr {$y - 0.145}] [expr {$x + 0.10}]  [expr {$y + 0.145}]
    rect m3   [expr {$x - 0.145}] [expr {$y - 0.10}]  [expr {$x + 0.145}] [expr {$y + 0.10}]
    rect via2 [expr {$x - 0.10}]  [expr {$y - 0.10}]  [expr {$x + 0.10}]  [expr {$y + 0.10}]
}

# vertical metal 2 between two via rows; painted before its vias
proc link {x y1 y2} {
    rect m2 [expr {$x - 0.10}] [expr {$y1 - 0.15}] [expr {$x + 0.10}] [expr {$y2 + 0.15}]
}

# ------------------------------------------------------------------
# Line cell
# ------------------------------------------------------------------
# Two tiers share the VDD rail. The lower tier holds the stage, its tap
# and the latch input pair, with the stage node on one metal 1 track in
# its channel. The bias gates are contacted at the outer edges of that
# tier, because contacts beside the track doubled its coupling to VBN and
# VBP. The upper tier holds the clocked part of the latch, so STROBE and
# STB stay two rows away from every stage node.

cellname create line_cell
load line_cell
set w $pitch

# rows (y)
set yvbn   0.725       ;# VBN contact and line
set yx     2.855       ;# stage node track
set yvbp   5.385       ;# VBP contact and line
set yprow  7.06        ;# upper P row vias
set yt1    7.48        ;# SL and Q
set yt2    7.87        ;# STB
set yt3    8.26        ;# A
set ynrow  8.68        ;# upper N row vias
set ystb   9.38        ;# STROBE line

# rails, taps and well
rect m1       0     0.00  $w                  0.44
rect psd      0     0.05  $w                  0.35
rect psc      0.17  0.12  [expr {$w - 0.17}]  0.28
rect m1       0     5.67  $w                  6.15
rect nsd      0.30  5.76  [expr {$w - 0.30}]  6.06
rect nsc      0.37  5.83  [expr {$w - 0.37}]  5.99
rect m1       0     9.14  $w                  9.62
rect psd      0     9.23  $w                  9.53
rect psc      0.17  9.30  [expr {$w - 0.17}]  9.46
rect nwell   -0.20  2.855 [expr {$w + 0.20}]  7.85

# bias and strobe lines
foreach y [list $yvbn $yvbp $ystb] {rect m3 0 [expr {$y - 0.15}] $w [expr {$y + 0.15}]}

# ---- lower tier --------------------------------------------------

# starving devices, drain shared in the middle
device MNS  sg13_lv_nmos 1.60 0.18 2  0.82  1.745
device MPS  sg13_lv_pmos 2.00 0.15 2  0.82  4.165

# inverter pair
device MN   sg13_lv_nmos 0.54 0.13 1  2.15  2.275
device MP   sg13_lv_pmos 0.90 0.13 1  2.15  3.615

# latch input pair, the long NMOS shifted left to keep its drain at IN_N
device MIN  sg13_lv_nmos 0.15 0.17 1  3.37  2.395
device MIP  sg13_lv_pmos 0.45 0.13 1  3.39  3.39

# tap inverter
device MTN  sg13_lv_nmos 0.15 0.13 1  4.47  2.395
device MTP  sg13_lv_pmos 0.20 0.13 1  4.47  3.315

# bias gates joined by poly at the outer ends, one contact stacked up to each line
rect poly 0.45 [expr {$yvbn - 0.15}] 1.19 [expr {$yvbn + 0.15}]
rect poly 0.48 [expr {$yvbp - 0.15}] 1.16 [expr {$yvbp + 0.15}]
foreach y [list $yvbn $yvbp] {
    polycont 0.82 $y
    rect m1 0.60 [expr {$y - 0.105}] 1.04 [expr {$y + 0.105}]
    rect m2 0.58 [expr {$y - 0.15}]  1.06 [expr {$y + 0.15}]
    via1 0.82 $y
    via2 0.82 $y
}

# NS and PS
foreach y {2.275 3.615} {
    rect m2 0.67 [expr {$y - 0.10}] 2.045 [expr {$y + 0.10}]
    via1 0.82  $y h
    via1 1.895 $y h
}

# starving device supplies
foreach x {0.26 1.38} {rect m1 [expr {$x - 0.13}] 0.44  [expr {$x + 0.13}] 1.015}
foreach x {0.29 1.35} {rect m1 [expr {$x - 0.13}] 5.095 [expr {$x + 0.13}] 5.67}

# stage input, contacted on a tab left of the gate so that the incoming
# track ends clear of the drain via
rect poly 2.085 2.725 2.215 2.985
rect poly 1.60  [expr {$yx - 0.15}] 2.215 [expr {$yx + 0.15}]
polycont 1.75 $yx
rect m1 0.10 [expr {$yx - 0.08}] 1.88 [expr {$yx + 0.08}]

# stage output: drains, then the track to the latch, the tap and the next cell
link 2.405 2.275 3.615
foreach y [list 2.275 $yx 3.615] {via1 2.405 $y}
rect m1 2.255 [expr {$yx - 0.08}] [expr {$w - 0.10}] [expr {$yx + 0.08}]

# latch input pair
rect poly 3.285 2.65 3.455 2.985
polycont 3.39 $yx
rect m1 2.975 0.44  3.235 2.475
rect m1 3.515 3.235 3.775 5.67

# tap inverter, TAP link on the right
rect poly 4.405 2.65 4.535 3.035
polycont 4.47 $yx
rect m1 4.055 0.44  4.315 2.475
rect m1 4.055 3.235 4.315 5.67
link 4.755 2.395 3.315
foreach y {2.395 3.315} {via1 4.755 $y}
rect m1 4.605 2.175 4.905 2.495
rect m1 4.605 3.215 4.905 3.535

# IP turns left just above the pair's drain link, away from IN_N, and
# runs up to the clocked PMOS
rect m2 3.035 3.24 3.235 4.50
rect m2 1.955 4.30 3.235 4.50
rect m2 1.955 4.30 2.155 6.99
via1 3.135 3.39
rect m1 2.985 3.235 3.285 3.545
via1 2.055 6.84

# IN_N straight up to the clocked NMOS
link 3.675 2.395 $ynrow
foreach y [list 2.395 $ynrow] {via1 3.675 $y}
rect m1 3.525 2.175 3.825 2.495

# ---- upper tier --------------------------------------------------

device MSP  sg13_lv_pmos 0.30 0.13 1  0.63  7.09
device MSN  sg13_lv_nmos 0.15 0.13 1  0.63  8.65
device MCP  sg13_lv_pmos 0.80 0.13 1  1.80  6.84
device MFCN sg13_lv_nmos 0.15 0.13 1  1.80  8.65
device MFP  sg13_lv_pmos 0.15 0.13 1  2.88  7.09
device MFN  sg13_lv_nmos 0.15 0.13 1  2.88  8.65
device MFCP sg13_lv_pmos 0.15 0.13 1  3.96  7.09
device MCN  sg13_lv_nmos 0.15 0.13 1  3.96  8.65
device MQP  sg13_lv_pmos 0.15 0.14 1  5.045 7.09
device MQN  sg13_lv_nmos 0.38 0.13 1  5.04  8.69

# gate links across the channel
rect poly 0.565 7.42  0.695 8.395
rect poly 1.735 7.42  1.865 8.395
rect poly 2.815 7.345 2.945 8.395
rect poly 3.895 7.345 4.025 8.395
rect poly 4.975 7.345 5.105 8.32
polycont 0.63 $yt1
polycont 1.80 $yt1
polycont 2.88 $yt1
polycont 3.96 $yt2
polycont 5.04 $yt3

# channel tracks: SL, A, Q
rect m1 0.05 [expr {$yt1 - 0.105}] 1.93  [expr {$yt1 + 0.105}]
rect m1 1.38 [expr {$yt3 - 0.105}] 5.17  [expr {$yt3 + 0.105}]
rect m1 2.75 [expr {$yt1 - 0.105}] 5.475 [expr {$yt1 + 0.105}]

# drain links: STB, A, A, Q
foreach {x ytrack} [list 1.00 {} 1.53 $yt3 4.245 $yt3 5.325 $yt1] {
    link $x $yprow $ynrow
    foreach y [list $yprow {*}$ytrack $ynrow] {via1 $x $y}
}

# STB on metal 3 and down beside the clocked NMOS gate; a metal 1 track
# under A the whole way gave A a third of its wiring capacitance
via2 1.00 $yt2
rect m3 0.855 [expr {$yt2 - 0.10}] 3.345 [expr {$yt2 + 0.10}]
rect m2 3.10  [expr {$yt2 - 0.36}] 3.30  [expr {$yt2 + 0.36}]
via1 3.20 $yt2
via2 3.20 $yt2
rect m1 3.05  [expr {$yt2 - 0.105}] 4.09  [expr {$yt2 + 0.105}]

# metal 1 area around vias on the narrow devices
foreach x {1.00 4.245 5.325} {
    rect m1 [expr {$x - 0.15}] [expr {$yprow - 0.185}] [expr {$x + 0.15}] [expr {$yprow + 0.135}]
}
foreach x {1.00 1.53 3.675 4.245 5.325} {
    rect m1 [expr {$x - 0.15}] [expr {$ynrow - 0.135}] [expr {$x + 0.15}] [expr {$ynrow + 0.18}]
}

# FP and FN
rect m1 3.035 7.01 3.805 7.17
rect m1 1.955 8.57 2.725 8.73

# supplies
foreach x {0.375 2.595 4.755} {rect m1 [expr {$x - 0.13}] 6.15 [expr {$x + 0.13}] 7.17}
foreach x {0.26 3.165 4.785}  {rect m1 [expr {$x - 0.13}] 8.57 [expr {$x + 0.13}] 9.14}

# local strobe, a stub ending under the STROBE line; the row ties it to
# STROBE or to VSS with one via
rect m2 0.10 [expr {$yt1 - 0.15}] 0.30 [expr {$ystb + 0.15}]
via1 0.20 $yt1

# ------------------------------------------------------------------
# Row
# ------------------------------------------------------------------

cellname create fine_line
load fine_line

set names {DUML LEAD}
for {set k 1} {$k <= 16} {incr k} {lappend names CELL$k}
lappend names DUMR
set last [expr {[llength $names] * $pitch}]

set k 0
foreach name $names {
    box values [expr {$k * $pitch}]um 0um [expr {$k * $pitch}]um 0um
    getcell line_cell child 0 0
    identify X$name
    incr k
}

# stage nodes between neighbours, one identical jumper each, none between
# the left dummy and the lead-in
for {set j 0} {$j <= 16} {incr j} {
    set x [expr {($j + 2) * $pitch}]
    label_at X$j m1 [expr {$x - 0.15}] [expr {$yx - 0.08}] [expr {$x + 0.15}] [expr {$yx + 0.08}]
}

# latch strobe: STROBE for the stages, VSS for the lead-in and the dummies
for {set k 0} {$k < [llength $names]} {incr k} {
    set x [expr {$k * $pitch + 0.20}]
    if {$k >= 2 && $k <= 17} {via2 $x $ystb} else {via1 $x $ystb}
}

# left dummy input on VSS
rect m1 -0.60 [expr {$yx - 0.08}]  0.20 [expr {$yx + 0.08}]
rect m1 -0.60 0.00                -0.39 [expr {$yx + 0.08}]

# VSS rails joined at both ends
foreach {x1 x2} [list -1.20 0.10 [expr {$last - 0.10}] [expr {$last + 1.20}]] {
    rect m1 $x1 0.00 $x2 0.44
    rect m1 $x1 9.14 $x2 9.62
}
foreach x [list -1.00 [expr {$last + 1.00}]] {
    link $x 0.22 $ystb
    via1 $x 0.22
    via1 $x $ystb
}

# IN brought down to the lower edge on metal 2
set xin [expr {$pitch + 0.25}]
rect m2 [expr {$xin - 0.10}] 0.00 [expr {$xin + 0.10}] [expr {$yx + 0.15}]
via1 $xin $yx

# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------

set xref [expr {$pitch + 4.755}]
set xfb  [expr {17 * $pitch + 4.755}]

port_at IN      1 m2 [expr {$xin - 0.10}]  0.00 [expr {$xin + 0.10}]  0.30
port_at REF     2 m2 [expr {$xref - 0.10}] 2.75 [expr {$xref + 0.10}] 2.95
port_at FB      3 m2 [expr {$xfb - 0.10}]  2.75 [expr {$xfb + 0.10}]  2.95
for {set j 1} {$j <= 16} {incr j} {
    set x [expr {($j + 1) * $pitch + 5.325}]
    port_at Q$j [expr {$j + 3}] m2 [expr {$x - 0.10}] 7.97 [expr {$x + 0.10}] 8.17
}
port_at STROBE 20 m3  0.00 [expr {$ystb - 0.15}] 0.30 [expr {$ystb + 0.15}]
port_at VBN    21 m3  0.00 [expr {$yvbn - 0.15}] 0.30 [expr {$yvbn + 0.15}]
port_at VBP    22 m3  0.00 [expr {$yvbp - 0.15}] 0.30 [expr {$yvbp + 0.15}]
port_at VDD    23 m1  0.00 5.67 0.30 6.15
port_at VSS    24 m1 -1.20 0.00 -0.90 0.44

# ------------------------------------------------------------------
# Output
# ------------------------------------------------------------------

file mkdir [file dirname $out]
gds write $out
quit -noprompt
