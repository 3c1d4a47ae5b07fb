# sopwise_cell device generation

# MOSFET from the kit's generator
proc draw_mosfet {kind w l} {
    set device sky130_fd_pr__${kind}_01v8
    set params [dict merge [sky130::${device}_defaults] \
        [list w $w l $l nf 1 m 1 guard 0 topc 0 botc 0 \
             viasrc 0 viadrn 0 viagate 0 full_metal 0]]
    set params [sky130::${device}_check $params]
    sky130::${device}_draw $params
}

# Single-contact tap
# The diffusion extends 0.13 um past the contact along the long side only:
# 0.12 um is the least enclosure, and 0.13 um meets the least tap area.
proc draw_tap {contact diffusion direction} {
    box -0.085um -0.085um 0.085um 0.085um
    paint $contact
    if {$direction eq "vertical"} {
        set ends {n s}
    } else {
        set ends {e w}
    }
    foreach side $ends { box grow $side 0.08um }
    paint li
    foreach side $ends { box grow $side 0.05um }
    paint $diffusion
}

# One GDS file per device
proc write_cells {list_file folder} {
    set channel [open $list_file r]
    set count 0
    while {[gets $channel line] >= 0} {
        if {[string trim $line] eq ""} { continue }
        lassign $line name kind w l
        cellname create $name
        load $name
        box 0 0 0 0
        switch -- $kind {
            nfet - pfet { draw_mosfet $kind $w $l }
            ptap { draw_tap psc psd vertical }
            ntap { draw_tap nsc nsd horizontal }
            default { error "unknown device kind $kind in $list_file" }
        }
        gds write [file join $folder ${name}.gds]
        puts "wrote $name ($kind $w $l)"
        incr count
    }
    close $channel
    if {$count == 0} { error "no devices listed in $list_file" }
}

if {[catch {
    write_cells $::env(LAYOUT_DEVICE_LIST) $::env(LAYOUT_DEVICE_DIR)
} problem]} {
    puts stderr "sopwise_cell_devices: $problem"
    exit 1
}
quit -noprompt
