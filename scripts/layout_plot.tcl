# doc/plots/ilfd_layout.png from the built GDS, drawn by KLayout's Python module
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set source build/layout/ilfd.gds
if {![file exists $source]} {
    puts stderr "layout_plot: no $source, run make layout first"
    exit 1
}
file mkdir doc/plots
exec $python scripts/layout_png.py $source doc/plots/ilfd_layout.png ilfd >@ stdout 2>@ stderr
