* OFF-CHIP INDUCTOR
* Rs 0.2 ohm, Rp for Q = 8 at 10 MHz, current at the start of a uic run
.subckt board_inductor sw out current=0
lmain sw mid 2.2u ic={current}
rseries mid out 0.2
rparallel sw out 1119
.ends board_inductor

* PA DRIVER DRAIN LOAD
.subckt pa_load out resistance=25
rload out 0 {resistance}
cload out 0 20p
.ends pa_load
