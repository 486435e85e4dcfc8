# Unit devices from Magic's generators

source params.tcl

foreach unit $units {
    lassign $unit name model overrides

    # Take the generator's defaults and apply the sizes
    set params [sky130::${model}_defaults]
    dict for {key value} $overrides {
        dict set params $key $value
    }

    # Draw the device alone in its own cell
    file delete -force $name.gds
    if {[catch {
        cellname create $name
        load $name -silent
        box 0 0 0 0
        magic::gencell sky130::$model device {*}$params
        select top cell
        gds write $name.gds
    } problem]} {
        puts stderr "devices: $name failed: $problem"
        exit 1
    }
    if {![file exists $name.gds]} {
        puts stderr "devices: $name was not written"
        exit 1
    }
    puts "devices: wrote $name.gds"
}

quit -noprompt
