PYTHON ?= python3
CONFIG := signoff/allodet.toml

.PHONY: all deps rtl layout sim test reltol abort pins skew idle wake-mismatch crossings sweep supply-offsets energy clean

all: rtl

# python packages that the measurement code and its tests import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore pytest numpy

rtl: build/rtl/allodet_soc.vvp

build/rtl/%.vvp: rtl/allodet_control.sv tb/%.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# core layout from the magic scripts; each script saves its cell and writes its gds in build/layout
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE := allodet_transfer allodet_comparator allodet_reference allodet_phases

layout: $(CORE:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null > $*.magic.log 2>&1
	test -s $@ || { tail -20 build/layout/$*.magic.log; exit 1; }

# one conversion at typical: its count and TAMPER
sim: deps rtl layout
	signoff sim $(CONFIG) single --corner tt

# both configurations are run, and either verdict can fail the target
test: deps rtl layout
	$(PYTHON) -m pytest -q tests
	status=0; \
	signoff run signoff/core.toml || status=1; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

# the conversion bench at tt with reltol tightened tenfold, in a copy of the project under build/
reltol: deps rtl
	rm -rf build/reltol && mkdir -p build/reltol
	git ls-files | tar -cf - -T - | tar -xf - -C build/reltol
	sed -i 's/^\.option method=trap reltol=1e-4 xmu=0.45 abstol=1e-11$$/.option method=trap reltol=1e-5 xmu=0.45 abstol=1e-11/' build/reltol/benches/drive.sp
	grep -q "reltol=1e-5" build/reltol/benches/drive.sp
	$(MAKE) -C build/reltol rtl layout
	cd build/reltol && signoff sim $(CONFIG) conversion --corner tt

# the single bench at tt in a copy of the project under build/, with an analysis forced to abort
# mid-conversion (tests/faults/drive_abort.patch); it must end on the drive deck's error line, not hang
ABORT_SECONDS := 120
abort: deps rtl
	rm -rf build/abort && mkdir -p build/abort
	git ls-files | tar -cf - -T - | tar -xf - -C build/abort
	patch -d build/abort -p1 --quiet < tests/faults/drive_abort.patch
	$(MAKE) -C build/abort rtl layout
	cd build/abort && start=$$(date +%s); \
	timeout $(ABORT_SECONDS) signoff sim $(CONFIG) single --corner tt -j 1 --out $(CURDIR)/build/abort/run; \
	status=$$?; echo "wall time $$(( $$(date +%s) - start )) s, exit status $$status"; \
	test $$status -ne 124 || { echo "abort: no end within $(ABORT_SECONDS) s"; exit 1; }; \
	test $$status -ne 0 || { echo "abort: the run passed"; exit 1; }
	log=build/abort/run/spec/single/tt/run.log; \
	grep -v -e '^ngspice-[0-9]* done$$' -e '^\s*$$' $$log | tail -1 | grep '^error: drive: the transient analysis aborted at' \
	|| { echo "abort: $$log does not end on the deck's error line"; exit 1; }

# records outside ci: the whole circuit at 5, 15 and 20 pF at each corner through the deck's own run
# control, the wake bench at ss on three fixed mismatch seeds, and the transfer bench at the crossings
# of the supply, temperature and passive ranges
PIN_JOBS ?= 3
pins: deps rtl layout
	signoff sim $(CONFIG) single --at cpin=5p,15p,20p -j $(PIN_JOBS)

# the logic's clock a quarter cycle early and late against the phase generator's, at tt
skew: deps rtl layout
	signoff sim $(CONFIG) single --corner tt --at skew=-62.5n,62.5n -j 2

wake-mismatch: deps rtl layout
	signoff sim $(CONFIG) wake --corner ss --samples 3 -j 3

crossings: deps rtl layout
	signoff sim benches/crossings.toml transfer -j 2

# records of the real-number model outside ci: count and sensitivity from 5 to 20 pF at each corner, fed
# by that corner's block decks, and the count over supply on the three-sigma die of the yield samples
sweep: deps rtl layout
	signoff sim benches/records.toml sweep -j 3

supply-offsets: deps rtl layout
	signoff sim $(CONFIG) yield --samples 30 -j 4
	$(PYTHON) -m allodet.sweep supply build/signoff/allodet.sim.yield

# the phase generator from power-up with every gate latched on, and after enable drops in COUNT
idle: deps layout
	signoff sim benches/records.toml idle

# energy of one 10 pF conversion at tt, split by analog block
energy: deps rtl layout
	signoff sim benches/records.toml energy --corner tt

clean:
	rm -rf build
