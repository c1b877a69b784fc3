Operating point
===============

The oscillator transistor M1 sets every budget of intank, so we tabled its operating point before
the benches and before layout. The table below comes from `make oppoint` (benches/oppoint.py), a
run of the schematic netlist at typical and slow_cold in each range, tuned by code to the coarse
and fine setting whose small-signal carrier is nearest 2.44 GHz. It was made on the first
circuit and has not been run again since the corner work (RF grounds, T2, the replica and the
tail reference), so its figures and the text below describe that circuit. The figures of the
present circuit are in the README's Results section and in the intank datasheet.

Swings are the amplitudes of the fundamental at each node. The peak current and the Vds at that
instant come from M1's own drain current in a 100 ns transient from the enable edge, measured over
its last 40 ns. The rest current and rest gm are M1's at the held operating point with en high.
The critical gm is where the small-signal gate conductance crosses zero: the conductance is taken
at the rest point and with vref 0.1 V lower, and extrapolated linearly in gm.

.. include:: operating_point_table.rst

How the table sets the design
-----------------------------

M1's width is 500 um in 200 fingers of 2.5 um. The high range is voltage-limited: the drain swing
runs to about 0.33 V at typical, and the drain current peaks near 19 mA with 72 mV across M1,
which is an on-resistance near 4 ohm at the peak, inside the 5 ohm budget. A narrower device
needed more gate drive for the same peak, and a wider one added gate-drain overlap capacitance,
which couples the drain tank into the gate tank.

The rest bias is class AB. The replica of two M1 fingers holds M1 near 6.7 uA/um (3.3 mA) at rest
in the high range, which gives a rest gm of 48 mS against a critical 31 mS at typical. At
slow_cold the ratio is 1.31, short of the budget of 2 set when the design started. The start-up
row was still met (23 ns against 100 ns in the signoff run of the tree that added the model), and
the Design notes list the shortfall.

The low range is set by the tail current source, 2.5 mA at typical. Its rest gm is 1.36 times the
critical value at typical and 1.25 times at slow_cold, below the 1.5 budgeted for the low range.
A 1.3 mA tail, our first choice, gave no start at the lower coarse codes.

The coarse step, on minus off capacitance, is about 70 fF (86 fF units with 28 um switches), and
the fine span is about 1.5 coarse steps.

CPU time
--------

The first oscillating transient, 100 ns of the whole IP from the enable edge at a 4 ps maximum
step, took 22 CPU-s at typical (recorded by benches/runner.py from the ngspice process's own
rusage, in build/oppoint/typical). We budgeted every bench from it. In the signoff run of the tree
that added the model, on the schematic at typical, a carrier search transient of 80 ns took 19 to
23 CPU-s, the long carrier run of 150 ns about 42 CPU-s, and a small-signal gate-admittance run
about 0.6 CPU-s. The command benches run up to three ngspice workers each, one folder a worker. The
system deck settles for 16 us without a step limit and then runs 156 ns of carrier at 4 ps, about
75 CPU-s in all. The model's comparison in the tuning bench then added 32 transients of 60 ns a
corner, and reran to 200 ns the codes still starting at 60 ns, which was most of the tuning bench's
time at slow_cold. The whole `signoff run` took 18 min 20 s of wall time and 110 CPU-min on 8 cores.
