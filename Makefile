PYTHON ?= python3
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIZES = designs/lif.sizes.toml

.PHONY: all install netlists layout gds test signoff clean

all: netlists gds

install: build/installed

build/installed: pyproject.toml
	mkdir -p build
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -e ".[test]"
	touch $@

netlists: build/installed cells/lif.spice benches/spike.sp benches/supply.sp

cells/lif.spice benches/spike.sp benches/supply.sp &: $(SIZES) templates/cells/lif.spice.j2 templates/cells/stage.j2 templates/benches/spike.sp.j2 templates/benches/supply.sp.j2 specs/lif.toml nonfire/render.py nonfire/lif/benches.py
	$(PYTHON) -m nonfire.cli render lif

layout: build/installed layout/lif.tcl

layout/lif.tcl: $(SIZES) nonfire/lif/layout.py nonfire/layout/magic.py
	$(PYTHON) -m nonfire.cli layout lif

gds: layout build/gds/lif.gds

build/gds/lif.gds: layout/lif.tcl
	mkdir -p build/gds build/magic
	cd build/magic && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/lif.tcl > magic.log 2>&1 < /dev/null || (tail -20 magic.log; exit 1)
	test -s $@

test: netlists gds
	$(PYTHON) -m pytest -q
	signoff run signoff/lif.toml

signoff: netlists gds
	signoff run signoff/lif.toml

clean:
	rm -rf build
