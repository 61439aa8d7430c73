#!/usr/bin/env tclsh
# Writes tech/utfa_dh.lef, the double-height SITE, from the spec's template figures.
#   tclsh flow/site.tcl ?-out PATH?     (default tech/utfa_dh.lef)
source [file join [file dirname [info script]] common.tcl]

# The LEF text of the site, every figure read from the spec.
proc site_lef {} {
    set name [spec template site_name]
    set t "VERSION 5.7 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
    append t "SITE $name\n"
    append t "  SYMMETRY [spec template site_symmetry] ;\n"
    append t "  CLASS [spec template site_class] ;\n"
    append t [format "  SIZE %.3f BY %.3f ;\n" [spec template site_width] [spec template cell_height]]
    append t "END $name\n\nEND LIBRARY\n"
}

if {[info exists argv0] && [file tail $argv0] eq "site.tcl"} {
    set out [file join $::utfa::root tech [spec template site_name].lef]
    foreach {k v} $argv {
        switch -- $k {
            -out    { set out $v }
            default { utfa_die "unknown option $k (use -out PATH)" }
        }
    }
    utfa_write $out [site_lef]
    puts "wrote $out"
}
