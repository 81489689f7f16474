PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
# the source tree beside this Makefile wins over the installed copy, so a patched copy runs as patched
NAMLAY := PYTHONPATH=$(CURDIR) $(BIN)/python -m namlay
GDS := build/gds

.PHONY: all venv layout check-layout test signoff lock clean

all: layout signoff

venv: $(BIN)/.installed

$(BIN)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

# signed-off cells of the filter
layout: venv
	$(NAMLAY) prim pair --dev sg13_lv_nmos --w 2.0 --l 0.13 --fingers 2 --style cross --dummies 1 \
		-o $(GDS)/xpair_core.gds
	$(NAMLAY) prim ring --kind ptap --around $(GDS)/xpair_core.gds -o $(GDS)/xpair.gds
	$(NAMLAY) prim mirror --dev sg13_lv_pmos --ratio 1:4 --w 2.0 --l 0.5 --style centroid --dummies 1 \
		-o $(GDS)/pmirror14_core.gds
	$(NAMLAY) prim ring --kind ntap --around $(GDS)/pmirror14_core.gds -o $(GDS)/pmirror14.gds
	$(NAMLAY) prim cap --kind cap_cmim --value 50f -o $(GDS)/ccap50f.gds

check-layout:
	$(NAMLAY) check layout $(GDS)/xpair.gds $(GDS)/pmirror14.gds

test: venv
	$(BIN)/pytest -q

signoff: layout
	signoff run signoff/bpf.toml

# refresh the project's copies of the locked files (never run by CI)
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
