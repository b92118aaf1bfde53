#-------------------------------------------------------------------------------
# Makefile  build of the PUMOD modulator's generated views
#-------------------------------------------------------------------------------
PDK_ROOT ?= /opt/pdk
YOSYS    ?= yosys
PYTHON   ?= python3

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

.PHONY: all ctrl test convert wake settle stab start switch powerup signoff clean

all: ctrl

ctrl: $(CTRL_DIR)/pumod_ctrl.spice

$(CTRL_DIR)/pumod_ctrl.json: rtl/pumod_ctrl.sv Makefile
	@mkdir -p $(CTRL_DIR)
	TMPDIR=/tmp $(YOSYS) -q -l $(CTRL_DIR)/yosys.log -p '$(CTRL_SYNTH)'

$(CTRL_DIR)/pumod_ctrl.spice: $(CTRL_DIR)/pumod_ctrl.json scripts/spice_netlist.py
	$(PYTHON) scripts/spice_netlist.py $< --kit $(KIT_SPICE) --top pumod_ctrl \
		--ports "$(CTRL_PORTS)" --supply VDD=VDDD --supply VSS=VSS -o $@

# tests of the measurement code
test:
	$(PYTHON) -m pytest -q tests

# one bench at the typical corner: the whole modulator converting +0.25 FS
convert: ctrl
	$(SIGNOFF) sim $(CONFIG) convert --corner tt --samples 0

wake settle stab start switch powerup: ctrl
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt

# every check, every corner
signoff: all
	$(SIGNOFF) run $(CONFIG) -j $$(nproc)

clean:
	rm -rf $(CTRL_DIR)
