# Kit device cells for layout/dubcol_core.py, drawn by the kit's Magic generators.
# Each line of $env(DEVICE_LIST): NAME GENERATOR KEY VALUE ...; writes NAME.gds beside the list.
set dir [file dirname $env(DEVICE_LIST)]
set f [open $env(DEVICE_LIST)]
set lines [split [read $f] \n]
close $f
foreach line $lines {
    if {[llength $line] < 2} continue
    set name [lindex $line 0]
    set gen sky130::sky130_fd_pr__[lindex $line 1]
    load $name
    box values 0 0 0 0
    set p [${gen}_defaults]
    foreach {k v} [lrange $line 2 end] { dict set p $k $v }
    magic::gencell $gen ${name}_0 {*}$p
    gds write [file join $dir $name.gds]
}
quit -noprompt
