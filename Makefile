PYTHON ?= python3

.PHONY: all rtl sim test clean

all: rtl

rtl: build/rtl/allodet_soc.vvp

build/rtl/allodet_soc.vvp: rtl/allodet_control.sv tb/allodet_soc.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# one conversion at typical: count and TAMPER
sim: rtl
	signoff sim signoff/allodet.toml conversion --corner tt

test: rtl
	$(PYTHON) -m pytest -q tests
	signoff run signoff/allodet.toml

clean:
	rm -rf build
