deck_top: a bench that includes a listed cell and a bench model
.include deck_phases.sp
.include deck_pin.sp

xphases vdd 0 clk allodet_phases
xpin pad vdd 0 allodet_pin
.end
