file mkdir build/layout
cd build/layout
load kd1s_path
box 0 0 0 0
snap internal

proc f {value} {format %.3fum $value}

proc rect {layer x1 y1 x2 y2} {
    box [f $x1] [f $y1] [f $x2] [f $y2]
    paint $layer
}

# routing pitch and clearances
set pitch 0.5
set band_gap 0.3
set gate_clear 0.9
set row_clear 0.6

# device records
# {mos name type w l nf {source and drain nets, left to right} gate}
# {tap type net}, {gap dx}, {well net} ... {endwell}
# type is nmos or pmos, w is one finger
set rows {}

# comparator first stage, latch pull-downs and decision gates
lappend rows {
    {tap psd VSS}
    {mos xdummy1 nmos 3 0.3 1 {VSS VSS} VSS}
    {mos xpairint_a nmos 3 0.3 1 {tail fall_int} INT}
    {mos xpairvth_a nmos 3 0.3 1 {fall_vth tail} VTH}
    {mos xpairvth_b nmos 3 0.3 1 {tail fall_vth} VTH}
    {mos xpairint_b nmos 3 0.3 1 {fall_int tail} INT}
    {mos xdummy2 nmos 3 0.3 1 {VSS VSS} VSS}
    {tap psd VSS}
    {mos xtail1 nmos 0.75 0.13 2 {VSS tail VSS} PS}
    {mos xclearint_a nmos 1.5 0.13 1 {VSS out_int} fall_int}
    {mos xclearvth_a nmos 1.5 0.13 1 {out_vth VSS} fall_vth}
    {mos xclearvth_b nmos 1.5 0.13 1 {VSS out_vth} fall_vth}
    {mos xclearint_b nmos 1.5 0.13 1 {out_int VSS} fall_int}
    {tap psd VSS}
    {mos xlatchni nmos 0.5 0.13 1 {VSS out_int} out_vth}
    {mos xlatchnv nmos 0.5 0.13 1 {out_vth VSS} out_int}
    {mos xdonen1 nmos 1 0.13 1 {done_bar VSS} out_int}
    {mos xdonen2 nmos 1 0.13 1 {VSS done_bar} out_vth}
    {tap psd VSS}
    {mos xhighn nmos 3 0.2 1 {dac_high_bar VSS} out_int}
    {mos xresetn nmos 3 0.2 1 {VSS reset_bar} out_vth}
    {mos xdacl nmos 1 0.13 1 {bottom VSS} out_vth}
    {mos xdoneinvn nmos 1 0.13 1 {done VSS} done_bar}
    {tap psd VSS}
}

# output latch, tracking control and gate drive
lappend rows {
    {tap psd VSS}
    {mos xsetn1 nmos 3 0.13 2 {setmid D setmid} d_bar}
    {mos xsetn2 nmos 2 0.13 2 {VSS setmid VSS} dac_high_bar}
    {mos xclearn1 nmos 0.5 0.13 1 {d_bar resetmid} D}
    {mos xclearn2 nmos 0.5 0.13 1 {resetmid VSS} reset_bar}
    {tap psd VSS}
    {mos xtrackn1 nmos 1.5 0.13 1 {track_bar trackmid} PH}
    {mos xtrackn2 nmos 1.5 0.13 1 {trackmid VSS} done_bar}
    {mos xonn nmos 1 0.13 1 {on VSS} track_bar}
    {mos xholdn nmos 0.3 1 1 {hold VSS} on}
    {tap psd VSS}
    {mos xboostoff nmos 0.5 0.13 1 {WELL VSS} hold}
    {mos xwelloff nmos 1 0.13 1 {WELL VSS} track_bar}
    {mos xpasson nmos 0.5 0.13 1 {pass_gate WELL} on}
    {mos xcascode nmos 1 0.13 2 {cascode gate cascode} VDDA}
    {mos xgateoff nmos 2 0.13 1 {cascode VSS} track_bar}
    {tap psd VSS}
    {mos xvcmn nmos 1 0.5 1 {top VCM} on}
    {mos xsumn nmos 1 0.5 1 {top SUM} done}
    {tap psd VSS}
}

# pmos on vdda, then on vddd
lappend rows {
    {well VDDA}
    {tap nsd VDDA}
    {mos xtail2 pmos 3 0.13 8 {VDDA latch_top VDDA latch_top VDDA latch_top VDDA latch_top VDDA} PH}
    {mos xlatchpi_a pmos 3 0.13 2 {latch_top out_int latch_top} out_vth}
    {mos xlatchpv_a pmos 3 0.13 2 {latch_top out_vth latch_top} out_int}
    {mos xlatchpv_b pmos 3 0.13 2 {latch_top out_vth latch_top} out_int}
    {mos xlatchpi_b pmos 3 0.13 2 {latch_top out_int latch_top} out_vth}
    {tap nsd VDDA}
    {mos xprechint pmos 0.5 0.13 1 {fall_int VDDA} PS}
    {mos xprechvth pmos 0.5 0.13 1 {VDDA fall_vth} PS}
    {mos xdach pmos 0.5 0.13 2 {VREF bottom VREF} dac_high_bar}
    {mos xpassoff pmos 0.5 0.13 1 {pass_gate VDDA} on}
    {tap nsd VDDA}
    {endwell}
    {gap 2.0}
    {well VDDD}
    {tap nsd VDDD}
    {mos xdonep pmos 0.5 0.13 1 {done_bar VDDD} PS}
    {mos xdoneinvp pmos 1 0.13 1 {done VDDD} done_bar}
    {mos xhighp pmos 0.3 0.13 1 {dac_high_bar VDDD} out_int}
    {mos xresetp pmos 0.3 0.13 1 {VDDD reset_bar} out_vth}
    {mos xsetp pmos 2 0.13 2 {VDDD D VDDD} dac_high_bar}
    {mos xkeepd pmos 0.3 0.13 1 {D VDDD} d_bar}
    {tap nsd VDDD}
    {mos xclearp1 pmos 2 0.13 2 {VDDD d_bar VDDD} reset_bar}
    {mos xclearp2 pmos 0.3 0.13 1 {d_bar VDDD} D}
    {mos xtrackp pmos 2 0.13 1 {track_bar VDDD} PH}
    {mos xonp pmos 1 0.13 1 {on VDDD} track_bar}
    {mos xholdp pmos 1 0.13 1 {hold VDDD} on}
    {tap nsd VDDD}
    {endwell}
}

# bootstrapped switch and top-plate pmos
lappend rows {
    {iso}
    {gap 2.4}
    {well boost_high}
    {tap nsd boost_high}
    {mos xprecharge pmos 0.5 0.13 1 {boost_high VDDA} gate}
    {mos xconnect pmos 1 0.13 1 {gate boost_high} pass_gate}
    {tap nsd boost_high}
    {endwell}
    {gap 2.0}
    {well VCM}
    {tap nsd VCM}
    {mos xvcm pmos 2.5 0.2 2 {VCM top VCM} track_bar}
    {mos xsum pmos 2.5 0.2 2 {SUM top SUM} done_bar}
    {tap nsd VCM}
    {endwell}
}

# isolated p-well of xin and xboost: 3.3 by 4.9 um inside a 1.05 um ring
set iso_inner_w 3.3
set iso_inner_h 4.9
set iso_ring 1.05
set iso_devices {
    {mos xin nmos 1 0.13 2 {bottom VS bottom} gate}
    {mos xboost nmos 0.3 0.3 1 {VS WELL} gate}
}

set ports {VS SUM INT VTH VCM VREF PH PS D WELL VDDA VDDD VSS}
set cap_nets {top bottom boost_high WELL}

# device outline
proc mos_width {type l nf} {
    set width [expr {$nf * ($l + 0.38) + 0.30}]
    if {$type eq "pmos"} {set width [expr {$width + 0.62}]}
    return $width
}
proc mos_height {w} {expr {$w + 0.74}}

proc item_width {item} {
    switch [lindex $item 0] {
        mos {
            lassign $item kind name type w l nf
            return [mos_width $type $l $nf]
        }
        tap {return 0.36}
        well {return 0.3}
        gap {return [lindex $item 1]}
        iso {
            global iso_inner_w iso_ring
            return [expr {$iso_inner_w + 2 * $iso_ring}]
        }
        default {return 0}
    }
}

# nets per channel band
# band k,up holds the source, drain and tie nets of row k, band k,down its gate nets
array set band_nets {}
proc band_add {key net} {
    global band_nets
    if {![info exists band_nets($key)]} {set band_nets($key) {}}
    if {[lsearch -exact $band_nets($key) $net] < 0} {lappend band_nets($key) $net}
}

set row_index 0
foreach row $rows {
    foreach item $row {
        set items [list $item]
        if {[lindex $item 0] eq "iso"} {
            set items $iso_devices
            band_add "$row_index,up" VDDA
            band_add "$row_index,up" WELL
        }
        foreach part $items {
            switch [lindex $part 0] {
                mos {
                    lassign $part kind name type w l nf strips gate
                    foreach net $strips {band_add "$row_index,up" $net}
                    band_add "$row_index,down" $gate
                }
                tap {band_add "$row_index,up" [lindex $part 2]}
            }
        }
    }
    incr row_index
}
set row_count $row_index

# row heights
proc row_height {row} {
    global iso_inner_h iso_ring
    set height 0
    foreach item $row {
        switch [lindex $item 0] {
            mos {set h [mos_height [lindex $item 3]]}
            tap {set h 1.0}
            iso {set h [expr {$iso_inner_h + $iso_ring - 1.1}]}
            default {set h 0}
        }
        if {$h > $height} {set height $h}
    }
    return $height
}

# vertical plan: channel k lies above row k-1 and below row k
# its lower band takes the up band of row k-1, its upper band the down band of row k
array set track_y {}
set y 0.0
for {set k 0} {$k <= $row_count} {incr k} {
    set y [expr {$y + 0.25}]
    set key "[expr {$k - 1}],up"
    if {$k > 0 && [info exists band_nets($key)]} {
        foreach net $band_nets($key) {
            set track_y($k,lower,$net) $y
            set y [expr {$y + $pitch}]
        }
        set y [expr {$y + $band_gap}]
    }
    set key "$k,down"
    if {$k < $row_count && [info exists band_nets($key)]} {
        foreach net $band_nets($key) {
            set track_y($k,upper,$net) $y
            set y [expr {$y + $pitch}]
        }
    }
    set channel_top($k) [expr {$y - $pitch + 0.25}]
    if {$k < $row_count} {
        set row_base($k) [expr {$channel_top($k) + $gate_clear}]
        set y [expr {$row_base($k) + [row_height [lindex $rows $k]] + $row_clear}]
    }
}

# trunk columns right of the widest row
set rows_width 0
foreach row $rows {
    set width 0.0
    foreach item $row {set width [expr {$width + [item_width $item] + 0.4}]}
    if {$width > $rows_width} {set rows_width $width}
}
set x_origin 1.0

# stubs and tracks collected while drawing
array set track_x {}
proc track_reach {k band net x} {
    global track_x
    set key "$k,$band,$net"
    lappend track_x($key) $x
}

proc via {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc up_stub {k net x y_from} {
    global track_y
    set ty $track_y([expr {$k + 1}],lower,$net)
    rect metal2 [expr {$x - 0.1}] $y_from [expr {$x + 0.1}] [expr {$ty + 0.15}]
    via via2 $x $ty
    track_reach [expr {$k + 1}] lower $net $x
}

proc down_stub {k net x y_from} {
    global track_y
    set ty $track_y($k,upper,$net)
    rect metal2 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] $y_from
    via via2 $x $ty
    track_reach $k upper $net $x
}

proc place_mos {k part x base} {
    lassign $part kind name type w l nf strips gate
    set generator sg13g2::sg13_lv_$type
    box [f $x] [f $base] [f $x] [f $base]
    if {$nf > 1} {
        magic::gencell $generator $name w $w l $l nf $nf guard 0 viagate 0 conn_gates 1
    } else {
        magic::gencell $generator $name w $w l $l nf $nf guard 0 viagate 0
    }
    set width [mos_width $type $l $nf]
    set cx [expr {$x + $width / 2.0}]
    set cy [expr {$base + [mos_height $w] / 2.0}]
    set step [expr {$l + 0.38}]
    set i 0
    foreach net $strips {
        set sx [expr {$cx + ($i - $nf / 2.0) * $step}]
        up_stub $k $net $sx $cy
        incr i
    }
    # gate leaves through metal1 below the bottom poly contact
    set gx [expr {$cx - ($nf - 1) / 2.0 * $step}]
    set gy [expr {$cy - $w / 2.0 - 0.22}]
    rect metal1 [expr {$gx - 0.1}] [expr {$base - 0.35}] [expr {$gx + 0.1}] $gy
    via via1 $gx [expr {$base - 0.2}]
    down_stub $k $gate $gx [expr {$base - 0.05}]
    return [expr {$x + $width}]
}

proc place_tap {k type net x base} {
    if {$type eq "psd"} {set contact psc} else {set contact nsc}
    set cx [expr {$x + 0.18}]
    rect $type [expr {$cx - 0.15}] [expr {$base + 0.45}] [expr {$cx + 0.15}] [expr {$base + 1.05}]
    rect $contact [expr {$cx - 0.08}] [expr {$base + 0.52}] [expr {$cx + 0.08}] [expr {$base + 0.98}]
    rect metal1 [expr {$cx - 0.13}] [expr {$base + 0.47}] [expr {$cx + 0.13}] [expr {$base + 1.45}]
    via via1 $cx [expr {$base + 1.3}]
    up_stub $k $net $cx [expr {$base + 1.15}]
    return [expr {$x + 0.36}]
}

proc place_iso {k x base} {
    global iso_inner_w iso_inner_h iso_ring iso_devices
    set x0 $x
    set y0 [expr {$base - 1.1 - $iso_ring}]
    set x1 [expr {$x0 + $iso_inner_w + 2 * $iso_ring}]
    set y1 [expr {$y0 + $iso_inner_h + 2 * $iso_ring}]
    rect dnwell $x0 $y0 $x1 $y1
    rect nwell $x0 $y0 $x1 [expr {$y0 + $iso_ring}]
    rect nwell $x0 [expr {$y1 - $iso_ring}] $x1 $y1
    rect nwell $x0 $y0 [expr {$x0 + $iso_ring}] $y1
    rect nwell [expr {$x1 - $iso_ring}] $y0 $x1 $y1

    # ring tie on vdda along the top side
    set ty [expr {$y1 - $iso_ring / 2.0}]
    rect nsd [expr {$x0 + 0.6}] [expr {$ty - 0.25}] [expr {$x1 - 0.6}] [expr {$ty + 0.25}]
    rect nsc [expr {$x0 + 0.67}] [expr {$ty - 0.08}] [expr {$x1 - 0.67}] [expr {$ty + 0.08}]
    rect metal1 [expr {$x0 + 0.62}] [expr {$ty - 0.13}] [expr {$x1 - 0.62}] [expr {$ty + 0.13}]
    set vx [expr {$x1 - 0.8}]
    via via1 $vx $ty
    up_stub $k VDDA $vx [expr {$ty - 0.15}]

    # devices side by side on the row base, active 0.39 um inside the ring
    set dx [expr {$x0 + $iso_ring + 0.39}]
    foreach part $iso_devices {
        set dx [expr {[place_mos $k $part $dx $base] + 0.21}]
    }

    # well tie above the devices, strapped at the left end to stay clear of the drain stubs
    set wy [expr {$base + 1.74 + 0.4}]
    set ax0 [expr {$x0 + $iso_ring + 0.39}]
    set ax1 [expr {$x1 - $iso_ring - 0.39}]
    rect psd $ax0 $wy $ax1 [expr {$wy + 0.3}]
    rect psc [expr {$ax0 + 0.07}] [expr {$wy + 0.07}] [expr {$ax1 - 0.07}] [expr {$wy + 0.23}]
    set strap [expr {$x0 + $iso_ring + 0.1}]
    rect metal1 [expr {$strap - 0.1}] [expr {$wy + 0.02}] [expr {$ax1 - 0.02}] [expr {$wy + 0.28}]
    rect metal1 [expr {$strap - 0.1}] [expr {$wy - 0.1}] [expr {$strap + 0.1}] [expr {$wy + 0.28}]
    via via1 $strap [expr {$wy + 0.1}]
    up_stub $k WELL $strap [expr {$wy - 0.05}]
    return $x1
}

# devices, ties and wells
for {set k 0} {$k < $row_count} {incr k} {
    set x $x_origin
    set base $row_base($k)
    set height [row_height [lindex $rows $k]]
    foreach item [lindex $rows $k] {
        switch [lindex $item 0] {
            mos {set x [expr {[place_mos $k $item $x $base] + 0.4}]}
            tap {set x [expr {[place_tap $k [lindex $item 1] [lindex $item 2] $x $base] + 0.4}]}
            gap {set x [expr {$x + [lindex $item 1]}]}
            iso {set x [place_iso $k $x $base]}
            well {
                set well_start $x
                set x [expr {$x + 0.3}]
            }
            endwell {
                rect nwell $well_start [expr {$base + 0.06}] [expr {$x - 0.1}] [expr {$base + $height - 0.06}]
            }
        }
    }
}

# trunk order: every port, then the other nets that span channels
set trunk_nets $ports
foreach key [array names track_x] {
    lassign [split $key ,] k band net
    set seen($net,$k,$band) 1
}
foreach key [array names track_x] {
    set net [lindex [split $key ,] 2]
    if {[lsearch -exact $trunk_nets $net] >= 0} continue
    set count [llength [array names seen $net,*]]
    if {$count > 1 || [lsearch -exact $cap_nets $net] >= 0} {lappend trunk_nets $net}
}

set trunk_x0 [expr {$x_origin + $rows_width + 1.0}]
set i 0
foreach net $trunk_nets {
    if {[lsearch -exact $cap_nets $net] < 0} {
        set trunk($net) [expr {$trunk_x0 + $i * $pitch}]
        incr i
    }
}
set cap_x0 [expr {$trunk_x0 + $i * $pitch + 1.0}]
set trunk(top) [expr {$cap_x0 + 1.0}]
set trunk(bottom) [expr {$cap_x0 + 4.0}]
set trunk(boost_high) [expr {$cap_x0 + 10.3}]
set trunk(WELL) [expr {$cap_x0 + 13.3}]

# tracks in metal3, trunks in metal4
array set trunk_span {}
foreach key [array names track_x] {
    lassign [split $key ,] k band net
    set ty $track_y($k,$band,$net)
    set xs [lsort -real $track_x($key)]
    set left [expr {[lindex $xs 0] - 0.15}]
    set right [expr {[lindex $xs end] + 0.15}]
    if {[info exists trunk($net)]} {
        set right [expr {$trunk($net) + 0.15}]
        via via3 $trunk($net) $ty
        lappend trunk_span($net) $ty
    }
    if {$right - $left < 0.8} {set right [expr {$left + 0.8}]}
    rect metal3 $left [expr {$ty - 0.1}] $right [expr {$ty + 0.1}]
}

set top_channel $channel_top($row_count)
set port_y [expr {$top_channel + 1.0}]
foreach net [array names trunk] {
    set ys [lsort -real $trunk_span($net)]
    set low [expr {[lindex $ys 0] - 0.15}]
    set high [expr {[lindex $ys end] + 0.15}]
    if {[lsearch -exact $ports $net] >= 0} {set high $port_y}
    set trunk_top($net) $high
    set tx $trunk($net)
    rect metal4 [expr {$tx - 0.1}] $low [expr {$tx + 0.1}] $high
}

# capacitors above the trunks, each plate taken down on its own trunk
proc place_cap {name size top_net bottom_net base} {
    global trunk
    set plate [expr {$size + 1.2}]
    set cx [expr {($trunk($top_net) + $trunk($bottom_net)) / 2.0}]
    set x0 [expr {$cx - $plate / 2.0}]
    box [f $x0] [f $base] [f $x0] [f $base]
    magic::gencell sg13g2::cap_cmim $name w $size l $size

    # bottom plate tab in metal5
    set bx $trunk($bottom_net)
    rect metal5 [expr {$bx - 0.3}] [expr {$base - 2.6}] [expr {$bx + 0.3}] [expr {$base + 0.1}]
    via via4 $bx [expr {$base - 2.4}]

    # top plate tab in topmetal1, down through topvia1 and via4
    set tx $trunk($top_net)
    rect metal6 [expr {$tx - 0.82}] [expr {$base - 2.3}] [expr {$tx + 0.82}] [expr {$base + 2.0}]
    rect metal5 [expr {$tx - 0.31}] [expr {$base - 2.6}] [expr {$tx + 0.31}] [expr {$base - 1.28}]
    rect via5 [expr {$tx - 0.31}] [expr {$base - 1.9}] [expr {$tx + 0.31}] [expr {$base - 1.28}]
    via via4 $tx [expr {$base - 2.4}]
    return [list [expr {$base - 2.4}]]
}

set cap_base [expr {$port_y + 4.0}]
place_cap xcs 8.11 top bottom $cap_base
place_cap xcb 5.1 boost_high WELL $cap_base
foreach net $cap_nets {
    set tx $trunk($net)
    rect metal4 [expr {$tx - 0.1}] $trunk_top($net) [expr {$tx + 0.1}] [expr {$cap_base - 2.25}]
}

# port labels on the trunk tops
set index 1
foreach net $ports {
    set tx $trunk($net)
    box [f [expr {$tx - 0.1}]] [f [expr {$port_y - 0.4}]] [f [expr {$tx + 0.1}]] [f [expr {$port_y - 0.2}]]
    label $net c metal4
    port make $index
    incr index
}

select top cell
puts "kd1s_path bbox [box values]"
writeall force
quit -noprompt
