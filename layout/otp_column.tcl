set out [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
set out [file normalize $out]

# HELPERS
proc area {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}

proc rect {layer x1 y1 x2 y2} {
    area [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Wire of width w along a horizontal or vertical segment, with square ends
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
                [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# Via1 with its Metal1 end caps along x and its Metal2 end caps along y
proc via1 {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.11}] [expr {$x + 0.15}] [expr {$y + 0.11}]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via2 with its Metal2 end caps along y and its Metal3 end caps along x
proc via2 {x y} {
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via1 on a small contact, its Metal1 pad grown by 0.1 away from the gate (dir -1 or 1)
proc via1_pad {x y dir} {
    via1 $x $y
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.11}] [expr {$x + 0.15}] [expr {$y + 0.11 * $dir + 0.1 * $dir}]
}

# Metal1 joining two gate pads at the same x
proc gatejoin {x y1 y2} {
    rect m1 [expr {$x - 0.13}] [expr {min($y1, $y2) - 0.08}] [expr {$x + 0.13}] [expr {max($y1, $y2) + 0.08}]
}

# Gate or contact at x y taken up to a Metal3 line at y3 through a Metal2 strap
proc stack {x y y3} {
    via1 $x $y
    wire m2 0.2 $x [expr {min($y, $y3) - 0.05}] $x [expr {max($y, $y3) + 0.05}]
    if {abs($y3 - $y) < 0.6} {
        wire m2 0.2 $x [expr {$y3 - 0.35}] $x [expr {$y3 + 0.35}]
    }
    via2 $x $y3
}

# Devices come from the kit's generators and are copied flat into the column, which
# stays a single cell. The device centre goes to x and its left contact to ycontact.
# The generator's port labels give the contact centres and are erased after use.
proc device {kind x ycontact params} {
    set cell [magic::gencell_makecell sg13g2::$kind guard 0 doports 1 \
        viasrc 0 viadrn 0 viagate 0 {*}$params]
    load $cell
    set found [labels 0]
    set ylabel [y $found [expr {[dict exists $found D] ? "D" : "D0"}]]
    load otp_column
    set y [expr {$ycontact - $ylabel}]
    dump $cell child 0 0 parent ${x}um ${y}um
    return [labels]
}

# Rotated a quarter turn clockwise about its origin, which goes to x y
proc device_turned {kind x y params} {
    set cell [magic::gencell_makecell sg13g2::$kind guard 0 doports 1 \
        viasrc 0 viadrn 0 viagate 0 {*}$params]
    load otp_column
    dump $cell 90 child 0 0 parent ${x}um ${y}um
    return [labels]
}

proc labels {{erase 1}} {
    set found [dict create]
    foreach name {D S G D0 S1 D2 S2 G0 G1 G2} {
        area -500 -500 -500 -500
        findlabel $name
        set b [box values]
        if {[lindex $b 0] == -500} {continue}
        dict set found $name [lrange $b 0 1]
        if {$erase} {erase labels}
    }
    return $found
}

proc port_label {name layer x y} {
    area $x $y $x $y
    label $name c $layer
    port make
}

proc x {terminals name} {
    return [lindex [dict get $terminals $name] 0]
}

proc y {terminals name} {
    return [lindex [dict get $terminals $name] 1]
}

# Metal1 from a contact straight down or up to a rail edge
proc stub {terminals name yrail} {
    wire m1 0.16 [x $terminals $name] [y $terminals $name] [x $terminals $name] $yrail
}

if {[catch {

# SETUP
drc off
snap internal
load otp_column
units microns

set width 7.2
set pitch 2.92
set ybase [expr {16.0 + $pitch}]
set ytop [expr {$ybase + 15 * $pitch + 2.1}]
set xacc 1.5
set xfuse [expr {$xacc + 3.52}]
set slot {0.9 2.7 4.5 6.3}
lassign $slot g0 g1 g2 g3

# Heights of the supply rails and of the lines in Metal3
set y_vssb 0.3
set y_saenb 3.7
set y_saout 4.3
set y_vddb 5.25
set y_loadb 7.25
set y_vdda 7.35
set y_dline 8.05
set y_dlup 10.8
set x_dline 6.6
set y_dlpreb 9.3
set y_saen 9.85
set y_vssa 11.55
set y_vpp 12.22
set y_blpreb 13.61
set y_iso 17.57

# ARRAY
for {set row 0} {$row < 16} {incr row} {
    set yc [expr {$ybase + $row * $pitch}]

    # access device, BL on its left contact
    set acc [device sg13_hv_nmos $xacc $yc {w 2 l 0.6 topc 1 botc 0 viadrn 100}]
    lassign [dict get $acc G] xg yg
    rect m1 [expr {$xg - 0.15}] [expr {$yg - 0.11}] [expr {$xg + 0.15}] [expr {$yg + 0.11}]
    stack $xg $yg [expr {$yg + 0.35}]
    rect m3 0 [expr {$yg + 0.2}] $width [expr {$yg + 0.5}]
    set wl($row) [expr {$yg + 0.35}]

    # fuses on SLG, SLB and SLA
    set fuse [device sg13_lv_pmos $xfuse $yc {w 0.5 l 0.5 nf 3 topc 1 botc 0 viagate 100 conn_gates 0}]

    # cell well and its tap
    rect nwell [expr {$xacc + 1.26}] [expr {$yc - 0.56}] [expr {$xacc + 5.3}] [expr {$yc + 0.56}]
    rect nsd [expr {$xacc + 1.5}] [expr {$yc - 0.25}] [expr {$xacc + 1.8}] [expr {$yc + 0.25}]
    rect nsc [expr {$xacc + 1.57}] [expr {$yc - 0.08}] [expr {$xacc + 1.73}] [expr {$yc + 0.08}]

    # cell node
    rect m1 [expr {[x $acc S] - 0.08}] [expr {$yc - 0.14}] [expr {[x $fuse S2] + 0.08}] [expr {$yc + 0.14}]
}

# PRECHARGE, ISOLATION AND LOAD
# Precharge turned so that its width runs across the column, in a VPP well
set mpre [device_turned sg13_hv_pmos 2.95 13.16 {w 4 l 0.5 topc 1 botc 0}]
set miso [device sg13_hv_nmos 1.425 16.0 {w 2 l 0.45 topc 1 botc 0 viadrn 100 viasrc 0}]
set mdpre [device sg13_lv_pmos $g2 8.35 {w 1 l 0.13 topc 1 botc 0}]

# Load and its switch share the LOADN contact
set mload [device sg13_lv_pmos 3.775 5.85 {w 0.15 l 5 topc 1 botc 0 polycov 20}]
set msw [device sg13_lv_pmos 0.77 5.85 {w 0.15 l 0.13 topc 1 botc 0}]

# SENSE AMPLIFIER
# Inputs in one slot, the PMOS below the NMOS across the channel
set mep [device sg13_lv_pmos $g3 8.55 {w 0.6 l 0.13 topc 1 botc 0}]
set men [device sg13_lv_nmos $g3 10.44 {w 0.3 l 0.13 topc 0 botc 1}]
set msip [device sg13_lv_pmos $g0 8.45 {w 0.8 l 0.2 topc 1 botc 0}]
set mscp [device sg13_lv_pmos $g1 8.35 {w 1 l 0.13 topc 1 botc 0}]
set mscn [device sg13_lv_nmos $g1 10.54 {w 0.5 l 0.13 topc 0 botc 1}]
set msin [device sg13_lv_nmos $g0 10.44 {w 0.3 l 0.2 topc 0 botc 1}]
set mskn [device sg13_lv_nmos $g2 10.44 {w 0.15 l 0.13 topc 0 botc 1}]

# OUTPUT LATCH
set mlp [device sg13_lv_pmos $g1 3.54 {w 0.6 l 0.13 topc 0 botc 1}]
set mln [device sg13_lv_nmos $g1 1.45 {w 0.3 l 0.13 topc 1 botc 0}]
set mkp [device sg13_lv_pmos $g2 3.39 {w 0.3 l 0.13 topc 0 botc 1}]
set mkn [device sg13_lv_nmos $g2 1.45 {w 0.15 l 0.13 topc 1 botc 0}]
set mtp [device sg13_lv_pmos $g3 3.39 {w 0.3 l 0.13 topc 0 botc 1}]
set mtn [device sg13_lv_nmos $g3 1.45 {w 0.15 l 0.13 topc 1 botc 0}]
set mop [device sg13_lv_pmos $g0 3.99 {w 1.5 l 0.13 topc 0 botc 1}]
set mon [device sg13_lv_nmos $g0 1.25 {w 0.7 l 0.13 topc 1 botc 0}]

# WELLS AND TIES
# VDD well of the sense and output rows, VPP well of the precharge
rect nwell 0 2.42 $width 9.57
rect nwell 0 11.95 $width 14.37

# VSS rail on a substrate tie along the bottom edge
rect psd 0.185 0.15 [expr {$width - 0.185}] 0.45
rect psc 0.3 0.22 [expr {$width - 0.3}] 0.38
rect m1 0 0.1 $width 0.5

# VDD rails on well ties, joined at the right end of the load
rect nsd 0.3 5.1 [expr {$width - 0.3}] 5.4
rect nsc 0.4 5.17 [expr {$width - 0.4}] 5.33
rect m1 0 5.05 $width 5.45
rect nsd 0.3 7.2 [expr {$width - 0.3}] 7.5
rect nsc 0.4 7.27 [expr {$width - 0.4}] 7.43
rect m1 0 7.15 $width 7.55
rect m1 6.7 $y_vddb 7.0 $y_vdda

# VSS rail of the sense row on a substrate tie
rect psd 0.185 11.4 [expr {$width - 0.185}] 11.7
rect psc 0.3 11.47 [expr {$width - 0.3}] 11.63
rect m1 0 11.35 $width 11.75

# VPP well tie
rect hvnsd 5.75 12.65 6.05 13.65
rect hvnsc 5.82 12.72 5.98 13.58
rect m1 5.75 12.65 6.05 13.65

# Substrate ties beside the access devices, on the VSS rail of the sense row
set xtap [expr {$xacc - 1.04}]
rect hvpsd [expr {$xtap - 0.15}] 15.05 [expr {$xtap + 0.15}] [expr {$ytop - 0.3}]
rect hvpsc [expr {$xtap - 0.08}] 15.15 [expr {$xtap + 0.08}] [expr {$ytop - 0.4}]
rect m1 [expr {$xtap - 0.15}] $y_vssa [expr {$xtap + 0.15}] [expr {$ytop - 0.3}]

# Sources to their rails
stub $mon S $y_vssb
stub $mln S $y_vssb
stub $mkn D $y_vssb
stub $mop S 5.05
stub $mlp S 5.05
stub $mkp D 5.05
wire m1 0.16 [x $mload S] [y $mload S] 6.85 [y $mload S]
stub $msip D 7.55
stub $mdpre S 7.55
stub $mep S 7.55
stub $msin D 11.35
stub $mskn S 11.35
stub $men S 11.35

# VSS spine between the two substrate rails, with the load gate on it
# The spine also holds a Metal3 shield between DLINE and the VPP line.
via1 4.95 $y_vssb
via1 4.95 $y_vssa
via2 4.95 $y_vssa
rect m3 0 [expr {$y_vssa - 0.15}] $width [expr {$y_vssa + 0.15}]
wire m2 0.2 4.95 $y_vssb 4.95 $y_vssa
wire m1 0.2 [x $mload G] [y $mload G] 4.95 [y $mload G]
via1 4.95 [y $mload G]

# COLUMN LINES
set xbl [x $miso D]
rect m2 [expr {$xbl - 0.1}] [y $mpre D] [expr {$xbl + 0.1}] $ytop
via1 $xbl [y $mpre D]
foreach name {SLG SLB SLA} dx {-0.88 0 0.88} {
    set xsl($name) [expr {$xfuse + $dx}]
    rect m2 [expr {$xsl($name) - 0.14}] [expr {$ybase - 1}] [expr {$xsl($name) + 0.14}] $ytop
}

# LINES ACROSS THE COLUMN
foreach y [list $y_saenb $y_loadb $y_dlpreb $y_vpp $y_blpreb $y_iso] {
    rect m3 0 [expr {$y - 0.15}] $width [expr {$y + 0.15}]
}

# VPP, BLPREB_H AND ISO
stack 3.0 [y $mpre S] $y_vpp
stack 5.9 [y $mpre S] $y_vpp
stack [x $mpre G] [y $mpre G] $y_blpreb
rect m1 [expr {[x $miso G] - 0.2}] [expr {[y $miso G] - 0.12}] [expr {[x $miso G] + 0.2}] [expr {[y $miso G] + 0.12}]
stack [x $miso G] [y $miso G] $y_iso

# DLINE
# From the isolation device along the right edge, so that DLINE stays clear of BL and of the
# precharge with its VPP and BLPREB_H lines, which kick it past VDD in program. Then across
# the sense row, down to the switch and to the input gates and the precharge.
set xdline [x $miso S]
wire m1 0.22 $xdline [y $miso S] 2.5 [y $miso S]
via1 2.5 [y $miso S]
wire m2 0.2 2.5 [y $miso S] $x_dline [y $miso S]
wire m2 0.2 $x_dline $y_dlup $x_dline [y $miso S]
via2 $x_dline $y_dlup
wire m3 0.3 $xdline $y_dlup $x_dline $y_dlup
via2 $xdline $y_dlup
wire m2 0.2 $xdline 5.45 $xdline $y_dlup
via1 [x $msw D] [y $msw D]
rect m1 0.22 [expr {[y $msw D] - 0.11}] [x $msw D] [expr {[y $msw D] + 0.11}]
wire m2 0.2 [x $msw D] 5.45 [x $msw D] [y $msw D]
wire m2 0.2 [x $msw D] 5.45 1.84 5.45
gatejoin $g0 [y $msip G] [y $msin G]
wire m1 0.22 $g0 9.57 1.84 9.57
via1 1.84 9.57
rect m1 [expr {[x $mdpre D] - 0.15}] 8.29 [expr {[x $mdpre D] + 0.15}] [expr {[y $mdpre D] + 0.08}]
stack [x $mdpre D] 8.4 $y_dline
wire m3 0.3 1.84 $y_dline [x $mdpre D] $y_dline
via2 1.84 $y_dline

# LOADN, LOADB AND DLPREB
rect m1 [expr {[x $msw S] - 0.15}] 5.77 1.5 5.93
wire m1 0.16 [x $msw G] [y $msw G] [x $msw G] 6.6
wire m1 0.16 [x $msw G] 6.6 1.3 6.6
stack 1.3 6.6 $y_loadb
set lp [y $mscp G]
set ln [y $mscn G]
wire m1 0.16 [x $mdpre G] $lp 5.4 $lp
stack 5.4 $lp $y_dlpreb

# SAP AND SAN
wire m1 0.2 [x $msip S] [y $msip S] [x $mscp D] [y $msip S]
wire m1 0.16 [x $msin S] 10.46 [x $mscn D] 10.46
wire m1 0.16 [x $mscn D] [y $mscn D] [x $mscn D] 11.0
wire m1 0.16 [x $mscn D] 11.0 [x $mskn D] 11.0
wire m1 0.16 [x $mskn D] 11.0 [x $mskn D] [y $mskn D]

# SAENB
# On the enable inverter, the clocked PMOS, the hold-down NMOS and the pass gate
gatejoin $g3 [y $mep G] [y $men G]
wire m1 0.16 [x $mscp G] $lp 3.6 $lp
wire m1 0.16 3.6 $ln $g3 $ln
via1 3.6 $lp
via1 3.6 $ln
wire m2 0.2 3.6 $y_saenb 3.6 $ln
via2 3.6 $y_saenb
wire m1 0.16 $g3 [y $mtn G] $g3 2.22
wire m1 0.22 5.9 2.22 $g3 2.22
via1 5.9 2.22
wire m2 0.2 5.9 2.22 5.9 $y_saenb
via2 5.9 $y_saenb

# SAEN
# From the enable inverter to the clocked NMOS and the pass gate
via1_pad [x $men D] [y $men D] 1
via1 [x $mep D] [y $mep D]
wire m2 0.2 [x $mep D] [y $mep D] [x $mep D] [y $men D]
via2 [x $mep D] $y_saen
wire m1 0.16 [x $mscn G] $ln 2.3 $ln
stack 2.3 $ln $y_saen
wire m3 0.3 2.3 $y_saen [x $mep D] $y_saen
wire m2 0.2 [x $mep D] 9.57 7.02 9.57
wire m2 0.2 7.02 2.62 7.02 9.57
wire m1 0.16 $g3 [y $mtp G] $g3 2.62
wire m1 0.22 $g3 2.62 7.02 2.62
via1 7.02 2.62

# SAOUT
# From the clocked devices down to the output and latch inverters and the pass gate
via1 [x $mscn S] [y $mscn S]
via1 [x $mscp S] [y $mscp S]
wire m2 0.2 [x $mscp S] $y_saout [x $mscp S] [y $mscn S]
via2 [x $mscp S] $y_saout
gatejoin $g0 [y $mon G] [y $mop G]
gatejoin $g1 [y $mln G] [y $mlp G]
wire m1 0.22 $g0 2.42 $g1 2.42
via1 1.8 2.42
wire m2 0.2 1.8 2.42 1.8 $y_saout
via2 1.8 $y_saout
via1_pad [x $mtn S] [y $mtn S] -1
via1_pad [x $mtp S] [y $mtp S] 1
set xsaout [expr {([x $mtn S] + [x $mtp S]) / 2.0}]
wire m2 0.24 $xsaout [y $mtn S] $xsaout $y_saout
via2 $xsaout $y_saout
wire m3 0.3 1.8 $y_saout $xsaout $y_saout

# Q AND QB
via1_pad [x $mln D] [y $mln D] -1
via1 [x $mlp D] [y $mlp D]
wire m2 0.2 [x $mln D] [y $mln D] [x $mln D] [y $mlp D]
gatejoin $g2 [y $mkn G] [y $mkp G]
wire m2 0.2 [x $mln D] 2.42 4.15 2.42
via1 4.15 2.42
wire m1 0.22 4.15 2.42 $g2 2.42
wire m1 0.16 [x $mkn S] [y $mkn S] [x $mtn D] [y $mtn D]
wire m1 0.16 [x $mkp S] [y $mkp S] [x $mtp D] [y $mtp D]
via1 5.4 [y $mkn S]
via1 5.4 [y $mkp S]
wire m2 0.2 5.4 [y $mkn S] 5.4 [y $mkp S]

# DOUT
via1 [x $mon D] [y $mon D]
via1 [x $mop D] [y $mop D]
rect m2 [expr {[x $mon D] - 0.1}] 0 [expr {[x $mon D] + 0.1}] [y $mop D]

# PORTS
for {set row 0} {$row < 16} {incr row} {
    port_label WL$row m3 0.2 $wl($row)
}
port_label BL m2 $xbl [expr {$ytop - 0.2}]
foreach name {SLG SLB SLA} {
    port_label $name m2 $xsl($name) [expr {$ytop - 0.2}]
}
port_label BLPREB_H m3 0.2 $y_blpreb
port_label ISO m3 0.2 $y_iso
port_label DLPREB m3 0.2 $y_dlpreb
port_label LOADB m3 0.2 $y_loadb
port_label SAENB m3 0.2 $y_saenb
port_label DOUT m2 [x $mon D] 0.1
port_label VDD m1 0.2 $y_vddb
port_label VPP m3 0.2 $y_vpp
port_label VSS m1 0.2 $y_vssb

# WRITE
cd $out
save otp_column
gds write otp_column.gds

} error]} {
    puts stderr "otp_column.tcl: $error"
    exit 1
}
quit -noprompt
