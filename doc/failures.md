# Design failures

Each entry gives what failed, its cause and the fix. Figures name the run that showed them.

## drive_bias: no headroom for the reference resistor at ss
The first cut forced vref across a resistor directly below vgl. At ss and -40 C the pfet_01v8 replica needs about 1.29 V of gate drive, so vgl sits near 0.21 V, below the 0.6 V resistor node, and the loop cannot close. The resistor current is now mirrored up through an lvt pfet mirror and down through an nfet mirror that sinks eight times the reference into the replica.

## drive_bias: unit current tracked badly across corners
A w=24 unit against a w=2.2 replica, and a w=6 sink against a w=1 diode, gave 93.6 uA at ss and 81.3 uA at ff against 87.9 uA at tt (unit_current bench, first cut). Every ratio is now built from identical fingers (w=2, l=0.5 for the unit and its replica).

## drive_bias: channel-length modulation at ff
An lvt pfet mirror at l=1 raised the ff unit current to 140.8 uA. The mirror went back to l=2.

## drive_bias: vgl settled too slowly
The first cut settled vgl in 416 ns at ss, and up to 698 ns at ss once the assist switch's cascode gate was attached, against 300 ns. Holding the OTA output at vin while disabled, resizing the mirrors and decoupling, and an nfet that sinks vgl only while the replica is starved brought it to 207 ns (268 ns with the assist driver attached).

## drive_bias: ib_ast too small at ss
A minimum-width sink gave 0.157 to 0.19 uA at ss. It is now w=1, l=3.

## soft_start: time constant short by a third
The first resistor had 256 squares instead of 390, which gave 164 ns at tt. The two bodies are now 195 um long (249 ns at tt, 311 ns at ss, 196 ns at ff).

## Controller co-simulation: outputs wider than 64 bits
The stock Verilator shim of ngspice does not compile for an output port wider than 64 bits, and reads bits above 31 wrongly. The controller's single output vector has 65 bits, so `mk/cosim.mk` builds a patched copy of the shim in build/cosim and fails if the patch does not apply. `ngspice vlnggen` exits 0 when it fails, so the rule also checks that the library exists.

## Controller co-simulation: library path in a listed cell
signoff replaces $ROOT in a deck and in the files that it includes, but not in the file of a listed cell. With the co-simulation subcircuit listed as a cell, d_cosim could not load its library. The subcircuit is now included by ldo_top and is not a listed cell.

## Whole-circuit run: load pulled vout to -4.3 V before enable
With a 20 uA current-source load from time zero and every unit off, the operating point put vout at -4.3 V. The bench load now starts with en.

## Whole-circuit run: bond-wire ringing held the time step at 20 ps
The 1 nH supply inductance and the macro's small capacitance on vin rang near 2 GHz with a Q near 70, and every clock edge excited it again, so the simulator took about 600 points for every 10 ns. A 20 pF MIM on vin in series with about 7 ohm of poly, near the characteristic impedance of the bond wire, damps it and cut the points to about 145 for every 10 ns.
