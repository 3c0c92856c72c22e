# Grounds and decoupling

The IP has two grounds. vss serves the amplifier, the sampler, the comparator
and the bias cell, and pvss serves the switching stage alone, so the switches'
current (up to about 110 mA in edges of 2 to 3 ns) never flows in the ground
that the amplifier and the replicas share. avdd and pvdd, vss and pvss are
joined on the board. The names matter in ngspice, which takes a node called
gnd as its global ground inside every subcircuit, so a port called gnd was
node 0 whatever a testbench connected to it.

pwm crosses from the vss domain to the pvss domain without a level shifter.
The bounce between the two grounds stays below 0.2 V in the runs below, well
inside the noise margin of the first driver gates.

## Decoupling

| Capacitor | Between | Device | Value | Gate area |
|---|---|---|---|---|
| xsws.xdecap | pvdd and pvss, beside the switches | sg13_hv_nmos, 10/10 um, m = 680 | 300 pF | 68,000 um2 |
| xdecap | avdd and vss, at the top level | sg13_hv_nmos, 10/10 um, m = 230 | 100 pF | 23,000 um2 |

The thick-oxide NMOS gives 4.4 fF/um2 in inversion at tt, three times the
1.5 fF/um2 of the MIM capacitor, so the two capacitors take about 0.09 mm2 of
gate, with taps and spacing about 0.11 mm2. That is about four times the drawn
sampler and less than the output snubber's MIM (0.14 mm2).

At each switching edge the coil current moves from one switch to the other,
and the gate drivers charge the power gates. Behind bond wires that step
rings the pads at about I sqrt(L/C), so the capacitor from pvdd to pvss was
sized from runs of the bond-wire bench at tt and 1.6 V, with a supply ramp of
1 us from zero, on copies of the tree with the capacitors added by hand:

| pvdd to pvss | pvss bounce | output ripple | Run |
|---|---|---|---|
| none | 237 mV pp | 41.0 mV | commit 96976eb, every block on its schematic, no decoupling |
| 300 pF | 118 mV pp | 40.1 mV | commit deafa7d, extracted sampler and comparator, 100 pF on avdd |
| 1 nF | 59 mV pp | 39.5 mV | as above |

The output ripple barely moves, because the switches' current no longer
shares a pin with the amplifier. We chose 300 pF, which halves the bounce for
a third of the area that 1 nF would take. The 100 pF on avdd took the vss
bounce from 11.5 to 7.3 mV.

One device of 680 fingers (ng) decoupled almost nothing above 100 MHz,
because the kit's model then carries about 35 ohm in series with the gate.
The capacitors are therefore built as copies with m, whose series resistance
falls with their number.

## Bond-wire bench

benches/ripple_bond_wires.sp puts two bond wires (1 nH and 50 mohm each) on
every supply and ground pin (avdd, pvdd, vss and pvss) between the board's
planes and the pads, and runs the whole circuit at a steady 1.6 V envelope.
It prints the output ripple, which the project row ripple_bond_wires holds to
60 mV at tt and ff_cold, and the peak-to-peak bounce of each pad against its
plane.

| Corner | Ripple | vss bounce | pvss bounce | avdd bounce | pvdd bounce |
|---|---|---|---|---|---|
| tt | 42.9 mV | 7.1 mV | 123 mV | 7.0 mV | 123 mV |
| ff_cold | 44.9 mV | 10.1 mV | 118 mV | 10.0 mV | 119 mV |

These come from the clean-clone CI run of commit 5d7466a, with all five cells
from the project's own extraction (extraction.md) and the top level's wires
still estimated. With the amplifier, switching stage and bias cell still
schematics (run of 7d595b8) they were 40.4 and 42.1 mV of ripple, and 121 and
105 mV of pvss bounce. Without bond wires the ripple at 1.6 V in the same run
is given by the ripple row. The wires' resistance inside the IP is not
simulated.

The drawn switching stage ties its tap rings to pvss and every other cell ties
its rings to vss, while both sit in the one p-substrate. Each block's own
extraction keeps the two apart, but an extraction of the assembled top level
will join vss and pvss through the substrate unless the top level separates
them. That is left to the top level.

The coil starts without current in this bench, unlike the other whole-circuit
benches. Its current would have to enter through the pvss wires, whose own
current starts at zero, and the run stopped with a time step too small at its
first step.
