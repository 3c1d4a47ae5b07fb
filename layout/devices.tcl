# Device generation in Magic

# MOSFET from the kit's generator
proc draw_mosfet {generator w l options} {
    set parameters [dict merge [${generator}_defaults] [list w $w l $l] $options]
    set parameters [${generator}_check $parameters]
    ${generator}_draw $parameters
}

# Single-contact tap
proc draw_tap {contact interconnect diffusion direction contact_half interconnect_end diffusion_past} {
    box -${contact_half}um -${contact_half}um ${contact_half}um ${contact_half}um
    paint $contact
    if {$direction eq "vertical"} {
        set ends {n s}
    } else {
        set ends {e w}
    }
    foreach side $ends { box grow $side ${interconnect_end}um }
    paint $interconnect
    foreach side $ends { box grow $side ${diffusion_past}um }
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
