# The bench types its chosen bands for tt, ss and ff alone, so the pair that vco_bank
# chose at this crossing (band_4p72 and band_4p88) is added to its table as it is set.
set corner $::env(SIGNOFF_CORNER)
if {![info exists ::env(CROSSING_BANDS)] || [llength $::env(CROSSING_BANDS)] != 2} {
    error "crossing_drive: CROSSING_BANDS must hold the two bands that vco_bank chose at $corner"
}
foreach band $::env(CROSSING_BANDS) {
    if {![string is integer -strict $band] || $band < 0 || $band > 15} {
        error "crossing_drive: $band is no band"
    }
}
trace add variable ::chosen write [list apply {{corner bands args} {
    dict set ::chosen $corner $bands
}} $corner $::env(CROSSING_BANDS)]
source [file join [file dirname [info script]] .. scripts inj_drive.tcl]
