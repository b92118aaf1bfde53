#-------------------------------------------------------------------------------
# Makefile  build of the PUMOD modulator's generated views
#-------------------------------------------------------------------------------
PDK_ROOT ?= /opt/pdk
YOSYS    ?= yosys
PYTHON   ?= python3
# The project's Python: a virtual environment under build/ that sees the system's packages,
# so pip finds what is already installed at the pinned version and installs the rest.
VENV     := build/venv
VPYTHON  := $(VENV)/bin/python

STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY  := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice

CTRL_DIR := build/ctrl
CTRL_PORTS := CLK PD Y RST DVALID DOUT VDDD VSS

# Reset inverters are merged before mapping, so one inverter feeds every RESET_B.
CTRL_SYNTH := read_liberty -lib $(LIBERTY); \
	read_slang rtl/pumod_ctrl.sv; \
	synth -top pumod_ctrl -flatten; \
	dfflibmap -liberty $(LIBERTY); \
	opt_merge; opt_clean; \
	abc -liberty $(LIBERTY); \
	opt_clean -purge; \
	hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	splitnets -ports; opt_clean -purge; \
	insbuf -buf sg13g2_buf_1 A X; \
	check -assert; \
	tee -o $(CTRL_DIR)/stat.txt stat -liberty $(LIBERTY); \
	write_json $(CTRL_DIR)/pumod_ctrl.json

SIGNOFF  ?= signoff
CONFIG   := signoff/pumod.toml

.PHONY: all ctrl venv test convert wake settle stab start switch powerup clkgap offset model ctrl-bench plots signoff clean

all: ctrl venv layout

venv: $(VENV)/requirements.txt

$(VENV)/requirements.txt: requirements.txt
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VPYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	cp requirements.txt $@

ctrl: $(CTRL_DIR)/pumod_ctrl.spice

$(CTRL_DIR)/pumod_ctrl.json: rtl/pumod_ctrl.sv Makefile
	@mkdir -p $(CTRL_DIR)
	TMPDIR=/tmp $(YOSYS) -q -l $(CTRL_DIR)/yosys.log -p '$(CTRL_SYNTH)'

$(CTRL_DIR)/pumod_ctrl.spice: $(CTRL_DIR)/pumod_ctrl.json scripts/spice_netlist.py
	$(PYTHON) scripts/spice_netlist.py $< --kit $(KIT_SPICE) --top pumod_ctrl \
		--ports "$(CTRL_PORTS)" --supply VDD=VDDD --supply VSS=VSS -o $@

# tests of the measurement code
test: venv
	$(VPYTHON) -m pytest -q tests

# one bench at the typical corner: the whole modulator converting +0.25 FS
convert: all
	$(SIGNOFF) sim $(CONFIG) convert --corner tt --samples 0

wake stab start switch powerup clkgap offset: all
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt

# the settle row stands on the drawn integrator alone
settle: all
	$(SIGNOFF) sim signoff/pumod_int.toml settle --corner tt

# the real-number model with its block runs, at the slow corner's two
# temperature ends (the resolution row) and at tt (the convert input)
model: all
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss -j 2

# the controller's self-checking bench and reset test in Icarus
ctrl-bench:
	SIGNOFF_DIR=build/ctrl_bench bash scripts/ctrl_bench.sh

# the datasheet's plots from the runs of one model and one wake run:
# make plots MODEL_RUN=folder WAKE_RAW=file LABEL="run name"
plots: venv
	$(VPYTHON) scripts/plots.py --label "$(LABEL)" --stream $(MODEL_RUN)/peak.bits \
		--sweep $(MODEL_RUN)/sweep.csv --wake $(WAKE_RAW) --out doc/img

# every check, every corner, on the whole modulator and on the drawn integrator
signoff: all
	$(SIGNOFF) run $(CONFIG) -j $$(nproc)
	$(SIGNOFF) run signoff/pumod_int.toml -j $$(nproc)

clean:
	rm -rf $(CTRL_DIR) $(VENV) $(LAYOUT_DIR) build/ctrl_bench build/ctrl_flow

# drawn layouts: the first integrator (with its OTA and bootstrapped switches),
# the bootstrapped switch alone, the clock generator and the bias; KLayout's
# Python with IHP's PCells
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)
LAYOUT_DIR := build/layout

# IHP's PCell library writes each preprocessed module to a fixed name in the temporary
# folder and deletes it after the import, so layout builds that share that folder (the
# planted faults' copies, built side by side) can delete each other's file mid-import
# (design review, R34): each run gets a temporary folder of its own, removed after it.
KLAYOUT_RUN = tmp=$$(mktemp -d) && PDK_ROOT=$(PDK_ROOT) TMPDIR=$$tmp $(KLAYOUT_PY) $(1); \
	rc=$$?; rm -rf $$tmp; exit $$rc

.PHONY: layout
layout: $(LAYOUT_DIR)/pumod_int.gds $(LAYOUT_DIR)/pumod_bootsw.gds $(LAYOUT_DIR)/pumod_clkgen.gds \
        $(LAYOUT_DIR)/pumod_bias.gds

$(LAYOUT_DIR)/pumod_int.gds: layout/pumod_int.py layout/pumod_bootsw.py layout/pumod_ota.py
	$(call KLAYOUT_RUN,layout/pumod_int.py)

$(LAYOUT_DIR)/pumod_bootsw.gds: layout/pumod_bootsw.py
	$(call KLAYOUT_RUN,layout/pumod_bootsw.py)

# the clock generator: the kit's standard cells in two rows, wired on Metal2 to Metal4
$(LAYOUT_DIR)/pumod_clkgen.gds: layout/pumod_clkgen.py layout/pumod_bootsw.py
	$(call KLAYOUT_RUN,layout/pumod_clkgen.py)

# the bias: mirror units in common-centroid rows, rppd segments, the 2 pF MIM
$(LAYOUT_DIR)/pumod_bias.gds: layout/pumod_bias.py layout/pumod_bootsw.py
	$(call KLAYOUT_RUN,layout/pumod_bias.py)

# block benches at the crossing corners, outside CI; the table goes to the README
CROSSINGS_JOBS ?= 3
.PHONY: crossings
crossings: all
	$(PYTHON) scripts/crossings.py -j $(CROSSINGS_JOBS)

# the whole modulator at tt with -0.25 FS and 0 FS in, outside CI
.PHONY: convert-fs
convert-fs: all
	$(SIGNOFF) sim benches/outside/convert_fs.toml convert --corner tt --at vin_fs=-0.25,0 -j 2

# the controller through the stock OpenROAD flow for sg13g2 (it synthesises
# itself), timed at the slow and fast corners; output in build/ctrl_flow
.PHONY: flow
flow:
	SIGNOFF_DIR=build/ctrl_flow bash scripts/ctrl_flow.sh
