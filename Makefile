# ----------------------------------------------------------------------------
# Makefile  netlists, benches and checks of the faglog channel
# ----------------------------------------------------------------------------

CELLS    := faglog_core faglog_input faglog_detector faglog_biasmirror faglog_output faglog_tune
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG   := signoff/faglog.toml
BENCH    ?= channel
CORNER   ?= tt

.PHONY: netlist layout layout-png sim noise contributions crossings characterization snr-sweep curve-runs curves test signoff clean

# ---------------------------------------------------------------- netlists

netlist: $(CELLS:%=build/xschem/%.spice)

# Parallel xschem runs need their own undo buffer in memory, or some exit 1.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subckt $* in $@" >&2; rm -f $@; exit 1; }

# ---------------------------------------------------------------- layout

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/faglog_core.gds

build/layout/faglog_core.gds: layout/faglog_core.tcl
	@mkdir -p build/layout
	@rm -f $@ build/layout/faglog_core.mag
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -s $@ || { echo "no $@ written" >&2; exit 1; }

# KLayout's Python module draws the picture for the documentation.
PYTHON_EXE ?= python3

layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/faglog_core.gds doc/faglog_core_layout.png

# ---------------------------------------------------------------- runs

sim: netlist layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

noise: netlist
	python3 model/noise.py --corner $(CORNER)

contributions: netlist
	python3 model/mismatch.py --corner $(CORNER)

# Every bench once at the crossings, on a copy of the configuration.
crossings: netlist layout
	@mkdir -p build/crossings
	cat signoff/faglog.limits.toml benches/crossings.toml > build/crossings/faglog.limits.toml
	sed 's#signoff/faglog.limits.toml#build/crossings/faglog.limits.toml#' $(CONFIG) > build/crossings/faglog.toml
	signoff sim build/crossings/faglog.toml channel ac snr10n snr2u thd feedthrough attack startup idle \
		pm_input pm_detector pm_ref gain --corner ss_cold_caplow,ff_hot_lowsupply --samples 0 \
		--out build/signoff/crossings

# Release, tuning range and supply rejection for the datasheet, on a copy of
# the configuration. They print figures only and are too long for CI.
characterization: netlist layout
	@mkdir -p build/characterization
	cat $(CONFIG) benches/characterization.toml > build/characterization/faglog.toml
	signoff sim build/characterization/faglog.toml release tuning supply supply_pb --corner tt,ss_cold,ff_hot \
		--samples 0 -j 2 --out build/signoff/characterization

# Transistor SNR against the tone's amplitude, detector closed, and at 10 nA
# and 2 uA on the bias held for a 2 uA peak, on a copy of the configuration.
snr-sweep: netlist layout
	@mkdir -p build/sweep
	cat $(CONFIG) benches/sweep.toml > build/sweep/faglog.toml
	signoff sim build/sweep/faglog.toml sweep_2n sweep_5n sweep_10n sweep_20n sweep_50n sweep_100n \
		sweep_200n sweep_500n sweep_1u sweep_2u sweep_3u sweep_4u sweep_10n_constant sweep_2u_constant \
		--corner tt,ff_hot --samples 0 -j 2 --out build/signoff/snr-sweep

# Runs behind the typical curves that no other target makes.
curve-runs: netlist layout
	signoff sim $(CONFIG) ac model --corner tt,ss_cold,ff_hot -j 2 --out build/signoff/curves-ac-model
	signoff sim $(CONFIG) thd --corner tt --out build/signoff/curves-thd
	signoff sim $(CONFIG) feedthrough --corner ff_hot --samples 20 -j 2 --out build/signoff/curves-feed
	signoff sim $(CONFIG) feedthrough --corner ff_hot --samples 0 --out build/signoff/curves-feed0

# Typical curves of the datasheet, drawn into doc/ from the runs of
# curve-runs, characterization and snr-sweep. A missing input stops it
# before anything is drawn.
curves:
	python3 doc/plot_curves.py

test:
	python3 -m pytest -q tests

signoff: netlist layout
	signoff run $(CONFIG)

clean:
	rm -rf build
