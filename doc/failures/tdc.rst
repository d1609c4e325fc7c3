TDC failures
============

Each entry gives a failure met on the StrongARM flop or the TDC, its cause and the fix. The figures
come from schematic simulations at tt with junction areas and estimated wire loads, run with
``benches/tdc_bench.py`` or with small decks around one flop.

NAND latch gave the flop a memory
---------------------------------

The first flop drove a NAND set-reset latch straight from the two latch nodes of the StrongARM. The
NAND inputs load those nodes differently with the latch state, because the series n device of the
NAND sees its source node held low or left floating. With both inputs near the supply, as at the
crossing of tap k and tap k+17, a single-flop deck needed about 100 mV of input difference against
the previous decision before the flop changed state. In the TDC bench the half-tap flops therefore
kept their previous code for up to half a tap. The latch nodes now drive two equal inverters, and
the inverters drive a NOR set-reset latch, so the load on the latch nodes no longer depends on the
stored state. The same deck then gave no memory down to 0.3 mV.

No decision with both inputs low
--------------------------------

A half-tap flop sees two crossings a lap. At position k + 1/2 tap k has risen and tap k+17 has not
yet fallen, so both are high. At position k + 16 1/2 tap k has fallen and tap k+17 has not yet
risen, so both are low. An n-input StrongARM cannot decide with both inputs below the threshold
voltage, and in the TDC bench it decided late or not at all there. A p input pair now injects into
the latch nodes from a p tail, and two clocked sinks pull the common mode down. The p tail is cut
by the set signals once the flop has decided, which removes the static current that an injection
into the latched low node would draw. At 0, 0.3, 0.9, 1.5 and 1.8 V of common mode the flop
decided 10 mV with either previous state, and 3 mV everywhere except at 0 V.

Half-tap boundaries move with the tap edge rate
-----------------------------------------------

The full-tap flops decide at the mid-supply crossing of two opposite edges, and the half-tap flops
decide with both inputs near one rail. The StrongARM's effective sampling instant depends on the
common mode, so the two kinds of flop sample at slightly different times. With tap sources of 35 ps
(10 to 90%) the half-tap boundaries moved by about 0.3 to 0.5 tap against the full-tap ones, and
consecutive differences of R were off by 0.75 tap in 3 of 10 samples. With 100 ps edges and the
first tree (clkbuf_4 root, clkbuf_8 branches) the half-tap codes fell where expected, while the
same edges with the present faster tree (clkbuf_8 root, clkbuf_16 branches) and 3 um NOR p devices
moved them again by about half a tap. The tap buffers give 120 to 140 ps edges at tt, so the read-rule bench runs on the ring and
tap buffers. This is not fixed in the flop. A sampling switch ahead of the StrongARM, or a trim of
the half-tap flops' clock, would be needed to hold the half-tap boundaries within a tenth of a tap
at every corner.
