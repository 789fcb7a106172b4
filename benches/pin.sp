* bench pin: pad with the kit's ESD pair, package route and sensed capacitance

.subckt allodet_pin pad vdd vss cpin=10p
xesd_up vdd pad vss diodevdd_2kv
xesd_down vdd pad vss diodevss_2kv
rseries pad far 100
csense far vss {cpin}
.ends

* pin cut behind the pad: the ESD pair alone, with the 50 fF route inside allodet_analog
.subckt allodet_pin_open pad vdd vss
xesd_up vdd pad vss diodevdd_2kv
xesd_down vdd pad vss diodevss_2kv
.ends
