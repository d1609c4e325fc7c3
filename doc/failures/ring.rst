Ring, tap buffer and driver failures
====================================

Each entry gives a failure met on the ring, tap buffer, reference buffer or driver schematics, its
cause and the fix. The figures come from schematic simulations with junction areas and estimated
wire loads.

First ring six times too slow
-----------------------------

The first delay cell had 0.5 um n and 1 um p inverters at L = 0.3 um, and the ring with its tap
buffers, tap loads and wire ran with a tap spacing of 339 ps at tt against 55 ps. Every node carries
the next cell's inverter, a tap buffer, a second buffer, the keepers and about 3 fF of wire, which
small long devices cannot drive. The inverters are now 2.3 um n and 4.6 um p. Longer devices were
tried for their lower flicker noise, but the same ring gave 82 ps at L = 0.2 um and 66 ps at
L = 0.18 um, so the ring inverters stay at the minimum length.

Drain and source swapped on p devices
-------------------------------------

The first netlists of the leaf cells had every p device's drain on the supply. The symbol
``pfet_01v8.sym`` has its drain pin at the bottom (20, 30) and its source at the top, the opposite
of ``nfet_01v8.sym``. The labels of the p devices now sit on the drain at (20, 30). The device
lines in ``build/xschem/*.spice`` were checked against the schematics after the change.

Fast corner aborted without the kit's spinit
--------------------------------------------

The first runs went without the kit's ngspice settings (``libs.tech/ngspice/spinit``, which sets
``ngbehavior=hsa``). At fast (ff, 1.89 V, -40 C) ngspice then stopped during BSIM4 parameter
checking with "u0 at current temperature is not positive" for the footer, an n device of W = 6 um
in two fingers, and the reference buffer's output p device of 3.6 um in two fingers gave a rise of
186 ps into 50 fF at fast against 140 ps at tt. Without that setting, ngspice reads W of a device
with fingers differently and picks another model bin. Once a ``.spiceinit`` with the setting was in
place, the same n devices ran at fast, and the driver's duty cycle at tt moved from 50.03% to
50.19%. The bench script now runs ngspice with the kit's spinit copied in as its only
``.spiceinit``, and the driver's third n stage was trimmed again (4.4 um, 50.00% at tt). The footer
and the driver's third n stage stay single fingers, and the reference buffer's output p device is
5 um in one finger (98 ps at tt, 82 ps at fast, 118 ps at slow). A deck run by hand depends on the
``.spiceinit`` that ngspice finds.

Offset between the two halves of the ring in the bench
------------------------------------------------------

The first ring bench showed taps 16 to 31 lagging taps 0 to 15 by 0.05 tap at tt and 0.07 tap
at fast, with the spacing inside each half within 0.001 tap. The offset decayed very slowly (0.050
tap at 30 ns and 0.046 tap at 87 ns in a 100 ns run at tt), and it came back within two laps when
the first lap was made to start with the opposite offset, so the start-up was not its cause. A ring
of delay cells without power-down devices, started from initial conditions, showed no offset.
The cause was in the bench. The far sides of the off tree inputs and the StrongARM gate loads on
each tap were floating nodes, and their operating point was solved with the taps held by
power-down (taps 0 to 15 low, taps 16 to 31 high). After release they charged through leakage for
hundreds of nanoseconds, and their junctions loaded the two halves differently. The bench now ties
those far sides to ground, and the largest spacing error at tt fell to 0.0001 tap. The tree's own
internal nodes can float in the same way when a branch is not selected.

Tap buffer power over its line
------------------------------

The tap buffers, the lap-logic buffers and the dummies take 1.64 mW at tt (ring bench), against the
1.2 mW in the power budget. Most of it is the charge of the tap loads (four tree inputs, three
StrongARM inputs and 5 fF of wire on each of 32 taps) and of the 32 second buffers' loads. The ring
itself takes 1.49 mW against 1.5 mW. This is not fixed.
