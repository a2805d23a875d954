CONFIG := signoff/hakea_band.toml
SIM := signoff sim $(CONFIG)
NTYP_LOG := build/signoff/hakea_band.sim.n_typ/spec/n_typ/tt/run.log

.PHONY: typical test build layout picture n_typ signoff crossings clean

# Channel at the typical corner, both ranges
typical: build
	$(SIM) f0_law --corner tt --at upper=0,1 --at top=0,1
	$(SIM) function --corner tt --at upper=0,1 --at top=0,1
	$(SIM) thd --corner tt --at upper=0,1 --at top=0,1
	$(SIM) supply --corner tt
	$(SIM) dr --corner tt --at top=0,1

test:
	python3 -m pytest -q tests

build: build/n_typ.inc layout

# Core layout from its script, and its extraction with capacitance
layout: build/gds/ccccta.gds build/pex/ccccta.spice

build/gds/ccccta.gds: layout/ccccta.py spice/ccccta.spice
	python3 layout/ccccta.py $@

build/pex/ccccta.spice: build/gds/ccccta.gds layout/extract.py spice/ccccta.spice
	python3 layout/extract.py build/gds/ccccta.gds ccccta spice/ccccta.spice $@

# The committed picture of the core, written from the GDS
picture: build/gds/ccccta.gds layout/render.py
	python3 layout/render.py build/gds/ccccta.gds ccccta doc/ccccta.png 480

build/n_typ.inc: benches/n_typ.sp benches/write_n_typ.py
	$(SIM) n_typ --corner tt
	mkdir -p build
	python3 benches/write_n_typ.py $(NTYP_LOG) > $@

n_typ: build/n_typ.inc
	cp build/n_typ.inc benches/n_typ.inc

signoff: build
	signoff run $(CONFIG)

# Block benches at the crossings, once, outside CI. A miss still writes the document.
CROSSINGS := signoff sim benches/crossings.toml ccccta_block biasbank_range infol_dc f0_law --out build/crossings

crossings:
	mkdir -p build
	$(CROSSINGS) > build/crossings.log 2>&1; \
	status=$$?; \
	echo "signoff sim exit status $$status" >> build/crossings.log; \
	echo "run of commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with uncommitted changes') finished $$(date -u '+%Y-%m-%d %H:%M UTC')" >> build/crossings.log
	python3 benches/write_crossings.py build/crossings build/crossings.log > build/crossings.md
	cp build/crossings.md doc/crossings.md

clean:
	rm -rf build
