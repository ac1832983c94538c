package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval bench_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
}
lappend auto_path [file join $bench_test::root scripts lib]
package require shelq::bench

# drawn resistors

test bench-resistor-1 {the filter resistor of the lpf cell} -body {
    bench::resistor [file join $bench_test::cases resistor_cells.spice] lpf XR1
} -result {sky130_fd_pr__res_high_po_1p41 L=36.4 mult=1 m=1}

test bench-resistor-2 {the same instance name reads from its own cell, in either order} -body {
    set path [file join $bench_test::cases resistor_cells.spice]
    list [bench::resistor $path bias XR1] [bench::resistor $path lpf XR1] [bench::resistor $path bias XRCP1]
} -result {{sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1} {sky130_fd_pr__res_high_po_1p41 L=36.4 mult=1 m=1} {sky130_fd_pr__res_high_po_1p41 L=72.7 mult=1 m=1}}

test bench-resistor-3 {an instance the cell does not hold fails} -body {
    bench::resistor [file join $bench_test::cases resistor_cells.spice] lpf XRCP1
} -returnCodes error -match glob -result {*no resistor XRCP1 in cell lpf*}

test bench-resistor-4 {a device that is not a resistor fails} -body {
    bench::resistor [file join $bench_test::cases resistor_cells.spice] lpf XC1
} -returnCodes error -match glob -result {*no resistor XC1*}

test bench-resistor-5 {a cell the netlist does not hold fails} -body {
    bench::resistor [file join $bench_test::cases resistor_cells.spice] cp XR1
} -returnCodes error -match glob -result {*no resistor XR1 in cell cp*}

test bench-resistor-6 {a missing netlist fails} -body {
    bench::resistor [file join $bench_test::cases resistor_none.spice] lpf XR1
} -returnCodes error -match glob -result {*resistor_none.spice*}

cleanupTests
