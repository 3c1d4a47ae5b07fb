# Device generation in Magic

# MOSFET from the kit's generator
proc draw_mosfet {generator w l} {
    set params [dict merge [${generator}_defaults] \
        [list w $w l $l nf 1 m 1 guard 0 topc 0 botc 0 \
             viasrc 0 viadrn 0 viagate 0 full_metal 0]]
    set params [${generator}_check $params]
    ${generator}_draw $params
}

# Single-contact tap
proc draw_tap {contact diffusion direction contact_half li_end diffusion_past_li} {
    box -${contact_half}um -${contact_half}um ${contact_half}um ${contact_half}um
    paint $contact
    if {$direction eq "vertical"} {
        set ends {n s}
    } else {
        set ends {e w}
    }
    foreach side $ends { box grow $side ${li_end}um }
    paint li
    foreach side $ends { box grow $side ${diffusion_past_li}um }
    paint $diffusion
}

# One GDS file per listed device
proc write_cells {list_file folder} {
    set channel [open $list_file r]
    while {[gets $channel line] >= 0} {
        if {[string trim $line] eq ""} { continue }
        set name [lindex $line 0]
        set kind [lindex $line 1]
        set values [lrange $line 2 end]
        cellname create $name
        load $name
        box 0 0 0 0
        switch -- $kind {
            mosfet { draw_mosfet {*}$values }
            tap { draw_tap {*}$values }
            default { error "unknown device kind $kind in $list_file" }
        }
        gds write [file join $folder ${name}.gds]
        puts "wrote $name ($kind $values)"
    }
    close $channel
}

if {[catch {
    write_cells $::env(LAYOUT_DEVICE_LIST) $::env(LAYOUT_DEVICE_DIR)
} problem]} {
    puts stderr "devices: $problem"
    exit 1
}
quit -noprompt
