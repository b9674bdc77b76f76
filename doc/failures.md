# Design failures

Each failure met while designing WEAT, with its cause and fix.

## Slow DAC reference

A plain reference diode of 100 units at 1 uA needed 3.9 us at typical to settle NDAC, because it slews about 5 pF of unit gates. A source follower now charges NDAC at enable and is cut off by a detector once the reference diode conducts, which brings it to 1.8 us.

## Slow bias start

The start-up kicker was first wired from PBIAS to NBIAS, so its current was limited by the NBIAS diode, and the bias took 1.0 us to start. The kicker now pulls PBIAS towards VSS, which gives 0.35 us.

## False supply-probe current

With trapezoidal integration, a PMOS probe showed a current decaying from 1.44 to 1.15 uA over 10 us after the hard start-up kick, while the device current itself stayed at 1.00 uA. The bias and DAC benches use Gear integration.

## Start-up leakage

The start-up pull-up of the beta multiplier (gate on NBIAS, l=10) leaked 380 nA at the fast corner. Two l=20 devices in series bring it to 94 nA. Note that pfet_01v8 has no model bin above l=20, so a single l=40 device fails to load.

## Supply parameters inside control blocks

signoff substitutes {vdd} and {vddd} in the netlist but not inside a .control block, so a threshold written as {vddd}/2 there fails. The benches measure the supply node instead.

## Narrow-width current loss in the buffer mirrors

The tail and second-stage loads were first drawn as single wide devices (w=20 and w=40). Their currents came out at 6.4 uA in place of 10 uA, because the mirror reference is a w=2 device and width effects differ. The copies are now repeated w=2 l=2 instances of the reference.

## Miller switch off at the slow corner

The NMOS Miller switch on LA (about 0.75 V) had too little gate drive at 1.62 V and -40 C, which left 12 degrees of phase margin at 22 MHz. The switches are wider (w=16 and w=8) and a poly nulling resistor is in series with the capacitor.

## Loop gain read from the follower

Reading the loop gain as H/(1-H) from the follower's response put A0 13 dB too high and started the phase at -180 degrees, because the common-mode gain of the first stage is about one. Margins are read only near and above crossover, and A0 is taken as the product of the two stage gains.

## NMOS cascode in triode at the fast corner

With AMP near 0.4 V at the fast corner the second-stage cascode was in triode and A0 fell to 71.6 dB. A wider cascode with a lower bias (diode of l=5) brought it above 80 dB.

## Slow preamplifier recovery

A quarter step after a full-scale overdrive took about 1 us, since LA recovers at the first-stage load resistance times its 0.3 pF and AMP swings little for a small input. The first stage now runs at a gain of about 8 with a PMOS cascode in the second stage, a floor clamp on LA and clamps on AMP during the search, which gives 634 ns at typical.

## Trim step leaking into the held output

In the buffer bench a DAC step placed at the same instant as CAL rising reached VOUT before the output switch opened. The step now comes 0.5 us into the search.

## Logic lost its state in the whole-circuit transient

The first wake-up runs never raised READY. The transistor netlist of the logic was checked against the synthesised Verilog in Icarus and agreed, so the fault was in the transient itself. The kit's flop netlists give no junction areas, and some of their inner nodes (for example the node between the reset and clock PMOS of sky130_fd_sc_hd__dfrtp_1) hold almost no charge. With trapezoidal integration or steps longer than 0.5 ns such a node swung to -1.2 V and the master latch flipped. Gear integration with a 0.5 ns step limit keeps every flop correct, and the wake bench uses it.

## Enable edge on a clock edge

The bench first raised EN exactly on a rising clock edge, which leaves the first synchroniser flop metastable in a noiseless simulation. EN now rises 100 ns after a clock edge. The core flops are also held cleared synchronously until the synchroniser releases them, so a rise of EN inside their removal window can only load the cleared state.

