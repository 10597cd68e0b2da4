# knight-drive

PYTHON := /usr/bin/python3
CONFIG := signoff/eam_driver.toml
APT_PACKAGES := python3-numpy python3-scipy python3-matplotlib python3-pytest

.PHONY: deps rtl stimulus devices pam4 layout layout-plot datasheet-plots signoff crossed test clean

# install what the benches and tests import
deps:
	@if ! $(PYTHON) -c "import numpy, scipy, matplotlib, pytest" 2>/dev/null; then \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $(APT_PACKAGES); fi
	@command -v signoff >/dev/null || { echo "error: the signoff command is not installed"; exit 1; }
	@command -v ngspice >/dev/null || { echo "error: ngspice is not installed"; exit 1; }
	@command -v iverilog >/dev/null || { echo "error: iverilog is not installed"; exit 1; }

# sequencer for the d_cosim benches
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# drawn output core: Magic places the kit's devices and wires them (layout/bvd_core.tcl)
PDK_ROOT ?= /opt/pdk
layout: build/layout/bvd_core.gds

build/layout/bvd_core.gds: layout/bvd_core.tcl layout/npn13g2.py layout/extblock.py
	@mkdir -p $(dir $@)
	@rm -f $@
	cd $(dir $@) && PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  ../../layout/bvd_core.tcl </dev/null >magic.log 2>&1 || true
	@test -s $@ || { tail -20 $(dir $@)magic.log; echo "error: Magic wrote no $@"; exit 1; }
	@grep "^extblock:" $(dir $@)magic.log

# picture of the drawn core for the block note
layout-plot: build/layout/bvd_core.gds
	PDK_ROOT=$(PDK_ROOT) klayout -zz -rd gds=$< -rd png=doc/plots/bvd_core_layout.png -r layout/plot.py

# datasheet curves from the run folders of a whole signoff run of the channel
RUN ?= build/signoff/eam_driver
datasheet-plots:
	$(PYTHON) -m measure.datasheet_plots $(RUN) doc/plots

# generated PAM4 stimulus
stimulus:
	$(PYTHON) -m measure.stimulus benches/pam4_prbs7.spice

# generated HBT list of the headroom and VCE benches
devices:
	$(PYTHON) -m measure.devices benches/hbts.spice

# main job: PAM4 at the typical corner and its eye plot
pam4: deps rtl
	signoff sim $(CONFIG) pam4 --corner tt | tee build/pam4_tt.log
	$(PYTHON) -m measure.eye_plot build/signoff/eam_driver.sim.pam4/spec/pam4/tt/pam4.txt build/pam4_eye_tt.png

signoff: deps rtl
	signoff run $(CONFIG)

# crossed corners, outside CI: one line a bench and corner in build/crossed/summary.txt
CROSSED := ss_cold_high,ss_hot_high,ff_hot_low,ff_cold_low,ss_cold_passives_bcs,ss_hot_passives_bcs,ff_cold_passives_wcs,ff_hot_passives_wcs
crossed: deps rtl layout
	@mkdir -p build/crossed
	@{ signoff sim sweeps/crossed.toml headroom --corner $(CROSSED) --at vcco=3.135 --out build/crossed/headroom; \
	  signoff sim sweeps/crossed.toml ac --corner $(CROSSED) --out build/crossed/ac; \
	  signoff sim sweeps/crossed.toml vce --corner $(CROSSED) --at vcco=3.465 --at iph=0.01 --out build/crossed/vce; \
	  signoff sim sweeps/crossed.toml levels --corner $(CROSSED) --at iph=0.01 --samples 0 --out build/crossed/levels; \
	  signoff sim sweeps/crossed.toml startup --corner $(CROSSED) --out build/crossed/startup; \
	} 2>&1 | grep -v "^Not a sign-off" | tee build/crossed/summary.txt

test: deps
	$(PYTHON) -m pytest -v tests

clean:
	rm -rf build
