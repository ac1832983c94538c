# The bench types the buffer's drive for tt, ss and ff alone, so the drive that
# crossing_drive measured at this crossing is added to its table as it is set.
set corner $::env(SIGNOFF_CORNER)
set keys {amplitude common rest resistance}
if {![info exists ::env(CROSSING_DRIVE)] || [lsort [dict keys $::env(CROSSING_DRIVE)]] ne [lsort $keys]} {
    error "ilfd_core: CROSSING_DRIVE must hold [join $keys {, }] of the drive at $corner"
}
dict for {key value} $::env(CROSSING_DRIVE) {
    if {![string is double -strict $value] || $value <= 0} {
        error "ilfd_core: drive $key $value is not a positive number"
    }
}
trace add variable ::drives write [list apply {{corner drive args} {
    dict set ::drives $corner $drive
}} $corner $::env(CROSSING_DRIVE)]
source [file join [file dirname [info script]] .. benches ilfd_core.tcl]
