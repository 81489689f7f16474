PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
# the source tree beside this Makefile wins over the installed copy, so a patched copy runs as patched
NAMLAY := PYTHONPATH=$(CURDIR) $(BIN)/python -m namlay
GDS := build/gds

.PHONY: all venv layout bpf check-layout extract test signoff lock clean

all: layout signoff

venv: $(BIN)/.installed

$(BIN)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

# a primitive row in its guard ring: cell name, ring kind, then the prim arguments
define ringed
	$(NAMLAY) prim $(3) -o $(GDS)/$(1)_core.gds
	$(NAMLAY) prim ring --kind $(2) --around $(GDS)/$(1)_core.gds -o $(GDS)/$(1).gds
endef

# signed-off cells of the filter, the sizes that once failed the kit's DRC, the devices of the active
# inductor on their own, then the active inductor drawn from primitives (its parts go to build/gds/ai_parts).
# The cells pass the layout check before ai is drawn from the same generators.
layout: venv
	$(call ringed,xpair,ptap,pair --dev sg13_lv_nmos --w 2.0 --l 0.13 --fingers 2 --style cross --dummies 1)
	$(call ringed,pmirror14,ntap,mirror --dev sg13_lv_pmos --ratio 1:4 --w 2.0 --l 0.5 --style centroid --dummies 1)
	$(NAMLAY) prim cap --kind cap_cmim --value 50f -o $(GDS)/ccap50f.gds
	$(NAMLAY) prim cap --kind cap_cmim --value 5.72f --exit top -o $(GDS)/ccap6f_top.gds
	$(call ringed,xpair_l135,ptap,pair --dev sg13_lv_nmos --w 2.0 --l 0.135 --fingers 2 --style cross --dummies 1)
	$(call ringed,pmirror62_l545,ntap,mirror --dev sg13_lv_pmos --ratio 6:2 --w 3.31 --l 0.545 --style centroid --dummies 2)
	$(call ringed,pmirror44_w3965,ntap,mirror --dev sg13_lv_pmos --ratio 4:4 --w 3.965 --l 0.43 --style interdig --dummies 2)
	$(call ringed,xpair31_l675,ptap,pair --dev sg13_lv_nmos --w 1.5 --l 0.675 --fingers 3:1 --style interdig --dummies 1)
	$(call ringed,nmirror14_l515,ptap,mirror --dev sg13_lv_nmos --ratio 1:4 --w 2.5 --l 0.515 --style centroid --dummies 1)
	$(call ringed,pxpair11_l295,ntap,pair --dev sg13_lv_pmos --w 1.11 --l 0.295 --fingers 1 --style interdig --dummies 2)
	$(call ringed,xpair_ai,ptap,pair --dev sg13_lv_nmos --w 6.76:0.16 --l 0.13:1.18 --fingers 1 --style apart --open-gate --dummies 1)
	$(call ringed,nmos_m3,ptap,mos --dev sg13_lv_nmos --w 7.96 --l 0.56 --fingers 1 --dummies 1)
	$(call ringed,pmos_mp,ntap,mos --dev sg13_lv_pmos --w 1.53 --l 0.255 --fingers 5 --dummies 1)
	$(NAMLAY) check layout $(foreach cell,$(RINGED),$(GDS)/$(cell).gds)
	$(NAMLAY) cell ai -o $(GDS)/ai.gds
	$(NAMLAY) cell bpf -o $(GDS)/bpf.gds

# the filter alone, which the circuit faults draw again from their patched schematic
bpf: venv
	$(NAMLAY) cell bpf -o $(GDS)/bpf.gds

RINGED := xpair pmirror14 xpair_l135 pmirror62_l545 pmirror44_w3965 xpair31_l675 nmirror14_l515 pxpair11_l295 \
          xpair_ai nmos_m3 pmos_mp

check-layout:
	$(NAMLAY) check layout $(foreach cell,$(RINGED),$(GDS)/$(cell).gds) $(GDS)/ai.gds $(GDS)/bpf.gds

# the extracted filter, on which the typical point of the mc and startup decks is calibrated
extract:
	signoff extract signoff/bpf.toml bpf

test: venv
	$(BIN)/pytest -q

signoff: layout
	signoff run signoff/bpf.toml

# refresh the project's copies of the locked files (never run by CI)
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
