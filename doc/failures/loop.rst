Closed loop failures
====================

Minutes to load the deck
------------------------

The first whole-loop deck stayed in ngspice's parser for over five minutes and grew to 5 GB
before it simulated anything, and one flying-adder path alone took 47 s to load. The kit's
transistor models sit inside subcircuits whose model cards depend on instance parameters, and
without ``ng_nomodcheck`` ngspice checks every copy. Every deck now runs in a folder whose
``.spiceinit`` holds the kit's two settings (``set ngbehavior=hsa`` and ``set ng_nomodcheck``),
which brings the path down to 3 s. The loop bench writes that file itself, because CI runs
with an empty home folder.

Ring dead in the first loop deck
--------------------------------

In the first idle-core run the ring never started and every node sat near 0 V. The listing of
the expanded circuit showed the delay cells' sources on a node named ``{vdd}``, not on the
supply. ngspice 45 mangles a subcircuit definition of 100 ports or more: ports near its end
become parameters, and the body's ``vdd`` turns into the global parameter, which then names a
floating node. The analog core wrapper had 170 ports, and the flying adder 106. The loop deck
now instantiates the blocks at the top level, every subcircuit stays under 99 ports, and the
flying adder is built from two identical interlocked pairs.
