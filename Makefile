# every recipe is a Tcl script
LEAVES := bias pfd cp lpf vco vco_buf_div vco_buf_inj ilfd ilfd_buf tspc_div2 cml_div2 cml2cmos clk_buf
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlist model coils test loop signoff plots clean layout layout_plot flow

all: netlist model layout

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch scripts/netlist.tcl
	tclsh scripts/netlist.tcl $< $@

model:
	tclsh scripts/model_build.tcl

coils:
	tclsh scripts/coils.tcl

layout: build/layout/ilfd.gds

build/layout/ilfd.gds: layout/ilfd.tcl scripts/layout.tcl
	tclsh scripts/layout.tcl

test:
	tclsh tests/all.tcl

loop: netlist model
	tclsh scripts/loop_typical.tcl

# shelq_ctrl through the stock OpenROAD flow into build/flow, two threads
flow:
	tclsh scripts/logic_flow.tcl

signoff: netlist model layout
	tclsh scripts/signoff.tcl

clean:
	tclsh scripts/clean.tcl

# doc/datasheet_rows.md from the last whole run; the report holds no commit, so give it:
# make datasheet COMMIT=<hash> DATE="<date of the run>"
.PHONY: datasheet
datasheet:
	tclsh scripts/datasheet_rows.tcl -commit "$(COMMIT)" -date "$(DATE)" build/signoff

plots:
	tclsh scripts/plots.tcl build/signoff/shelq/spec

# phase noise by source from the model bench at tt, with gnuplot (installed by .ci/run)
noise_plot:
	tclsh scripts/plot_phase_noise.tcl

# the layout plot from the built GDS, with KLayout's Python module
layout_plot: layout
	tclsh scripts/layout_plot.tcl

# the crossings of the specification's ranges, outside CI, two runs at a time
.PHONY: crossings crossings_ss_cold crossings_ff_hot crossings_ff_passive_high crossings_ss_passive_low

crossings: netlist model layout
	tclsh scripts/crossings.tcl

crossings_ss_cold crossings_ff_hot crossings_ff_passive_high crossings_ss_passive_low: netlist model layout
	tclsh scripts/crossings.tcl $(@:crossings_%=%)
