intank datasheet
================

intank is a 2.4 GHz transmit oscillator IP for a Bluetooth Low Energy wearable patch chip, built on
IHP SG13G2 with sg13_lv devices. One NMOS, M1, is both the digitally controlled oscillator and the
power amplifier, so there is no divider or driver chain. Its gate sits on the primary Lg of
transformer T1 and its source on the secondary Ls, so the source current feeds the gate back in
phase. The drain drives the antenna port through T2, a non-inverting step-down transformer, and a
zero-shifting capacitor Cz across T2 puts a transmission zero at the second harmonic. Because the
feedback runs from source to gate, the antenna port stays away from the gate tank that sets the
carrier.

.. code-block:: text

    vref ─► gate_bias ──gb────────┐                      vdd (0.45 to 0.55 V, decoupled)
    bias_en, en, range ─►   hold  │ Lg           Cz           │ Ld
                           (en=0) T1 ═╗   ┌──────┤├──────┐    T2 ═╗
    coarse_bank, fine_bank ──gate──────M1 drain──────────┴────┘    ║ Lo ── out ─► 50 ohm
                                      │ source                      ║        │
                                 Ls ══╝ ║ C2                     range_switch (Co)
                                      tail: short (high range), current source (low range), RF-bypassed
                                       vss

The carrier is set by two binary-weighted cap_cmim banks at the gate, a coarse bank of 4 bits and
a fine bank of 5 bits, each unit switched by an NMOS. C2 across Ls makes the source tank resonate
near the third harmonic. The gate bias gb comes from a replica of M1 fed from vref through an
rppd, which holds M1 at a fixed current density over process and temperature. In the high range (0 dBm) the tail under Ls is shorted and
the output capacitance Co is switched in. In the low range (-10 dBm) the tail is a current source
set by its own reference amplifier, and part of Co is switched out.

The drawn core holds M1, the banks, the gate bias, the range switch, the hold switch and the RF
decoupling of vdd and gb. The transformers stay outside it as lumped models with a winding Q of
10 at 2.44 GHz and a self-resonance near 12 GHz. A small sequencer (rtl/intank_seq.sv), clocked by
the chip's 32 MHz reference, drives the enables and registers the tune word.

Pins
----

Every control pin drives a thin-oxide gate, so its high level must stay at or below 1.32 V.

================  =======  =========  ========  ========  =================================================
Pin               Type     Direction  Minimum   Maximum   Function
================  =======  =========  ========  ========  =================================================
vdd               supply   input      0.45 V    0.55 V    supply of M1 through T2's primary Ld
vss               ground   input      0 V       0 V       ground of the core and of T2's secondary
vddl              supply   input      1.08 V    1.32 V    logic supply inside the core, level of the control pins
vref              analog   input      1.2 V     1.2 V     reference of the gate bias and the tail current
out               RF       output     0 V DC    0 V DC    antenna port into 50 ohm, at vss through T2's secondary
bias_en           logic    input      0 V       vddl      gate bias and tail reference on
en                logic    input      0 V       vddl      oscillator on, the tank is held while it is low
range             logic    input      0 V       vddl      1 for the high range (0 dBm), 0 for the low range (-10 dBm)
coarse3..coarse0  logic    input      0 V       vddl      coarse bank, binary, a 1 adds capacitance
fine4..fine0      logic    input      0 V       vddl      fine bank, binary, a 1 adds capacitance
================  =======  =========  ========  ========  =================================================

The carrier at out swings about its DC level of 0 V, with the amplitude that the output power
in Performance gives. The core also has the terminals of the two transformers on its west edge
(gate and gb for T1's primary, source, source_tank and tail for its secondary, drain and vdd for
T2's primary), which stay inside the IP.

Operating conditions
--------------------

======================  ========  ========  ========  ======  ================================================
Condition               Minimum   Typical   Maximum   Unit    Note
======================  ========  ========  ========  ======  ================================================
vdd                     0.45      0.50      0.55      V       through 0.5 ohm and the bond wire below
vddl                    1.08      1.20      1.32      V       each corner sets its own (Corners)
vref                    1.2       1.2       1.2       V       through 100 ohm, no other level was simulated
Temperature             -20       27        85        C
Load at out             50        50        50        ohm     with 0.3 pF of pad capacitance
vdd bond wire           0.5       1         2         nH      1 nH in every bench but the bond-wire record
Control pin source      500       500       500       ohm     100 ps edges
Sequencer clock         32        32        32        MHz     the 512-cycle count assumes 32 MHz
======================  ========  ========  ========  ======  ================================================

The benches feed the IP as a chip would, with every source impedance of the table, and count as DC
power everything drawn from vdd, vref and vddl together. The record *vdd bond-wire range* runs the
carrier bench with 0.5 and 2 nH at slow_cold and fast_hot (``make bondwire``, extracted layout).
With 0.5 nH the carrier current in the bond wire reads 1.050 mA at slow_cold and 1.021 mA at
fast_hot against 1 mA, because the wire's carrier current goes inversely with its inductance
(0.258, 0.519 and 1.050 mA for 2, 1 and 0.5 nH at slow_cold, the 1 nH figure from Performance).
Every other row of the carrier bench reads there within 0.1 dB of the sign-off run in Performance,
including the misses of the low range's lower edge at fast_hot and of hd3 (stretch) at slow_cold.
The record was made on the current drawing.

Corners
-------

Every row is held at the three corners below, unless the performance table marks a corner with a
dash. Mismatch rows draw 8 samples with fixed seeds at the corner that the row names.

.. include:: corners_table.rst

The resistors, MIM capacitors and HBTs move to the kit's worst-case (wcs) or best-case (bcs)
corner with the transistors. One crossing of the supply and temperature ranges is a sign-off row
of its own: the supply pushing and the spur at fast_hot with vdd at 0.45 V and vddl at 1.08 V
(ff, 85 C, bcs), where both miss (Performance). The other crossings run outside the sign-off in
the record *Crossings* (``make crossings``, extracted layout, current drawing), each with the
small-signal, carrier and tail bias benches. The high range and the tail reference hold at all six,
but for M1's gate-drain peak of 1.223 V at cross_ff_cold (ff, 0.55 V, -20 C, bcs) and the stretch
row hd3. With wcs passives at 85 C (cross_ss_hot at ss and 0.45 V, cross_ff_wcs at ff and 0.55 V)
the low range misses its efficiency at 2.44 GHz and at the lower edge, and barely oscillates or
does not oscillate at the upper edge, where its codes also grow slower than 20 ns. With bcs
passives it is above -8 dBm at 2.44 GHz and at the upper edge at cross_ff_cold, above -8 dBm at
the upper edge at cross_ss_bcs (ss, 0.45 V, -20 C), and under 7% at the lower edge at
cross_ff_hot_low (ff, 0.45 V, 85 C), where the held notch at the lower edge reads -29.7 dB.
cross_ss_cold meets every row but hd3. signoff/pending lists every crossing's misses with their
figures.

Sequencer
---------

The sequencer raises the gate bias first and enables the oscillator once the bias has settled
with the tank held, and it registers the tune word so that every bank bit switches on the same
clock edge.

==============  =========  =====  ==============================================================
Port            Direction  Width  Function
==============  =========  =====  ==============================================================
clk             input      1      32 MHz reference clock
reset_n         input      1      asynchronous reset, active low, clears every register
tx_request      input      1      transmit request, from registers of the 32 MHz domain
range_select    input      1      range of the tune word
coarse_word     input      4      coarse code of the tune word
fine_word       input      5      fine code of the tune word
bias_en         output     1      to the IP's bias_en
en              output     1      to the IP's en
ready           output     1      high while the oscillator is enabled
range           output     1      range_select, registered, to the IP's range
coarse          output     4      coarse_word, registered, to coarse3..coarse0
fine            output     5      fine_word, registered, to fine4..fine0
==============  =========  =====  ==============================================================

tx_request is sampled by several registers without a synchroniser, so it must come from a register
on the same 32 MHz clock tree. The sequence counts in clock edges from the first edge that samples
a rising request:

=====================================  ==========  ===============
Event                                  Edge        Time at 32 MHz
=====================================  ==========  ===============
bias_en rises                          0           0
en and ready rise together             512         16 us
=====================================  ==========  ===============

The tune word is registered on every edge, so range, coarse and fine follow their inputs one edge
later.

A falling request drops en and ready on the first edge that samples it and bias_en one edge later.
A request that falls during the count aborts it, and the next request counts 512 edges from zero.

The sequencer goes through the kit's stock OpenROAD flow to a routed block. The flow times it at
31.25 ns with a 5% derate at both Liberty corners of the kit's standard cells. Each input and
output is given a fifth of the period outside the block, counted from the mean clock arrival at
the block's registers, with minimum delays of 0 because the outside registers are credited no
clock-to-Q. Inputs are driven by sg13g2_buf_1 and outputs load 0.05 pF.

.. include:: sequencer_timing.rst

Programming
-----------

Every bank bit adds capacitance at the gate, so the carrier falls as the coarse or fine code rises.
The fine bank spans about two coarse steps, so the spans of neighbouring coarse codes overlap and
the band has no gap between coarse codes. The fine steps are not even: a fine step moves the
carrier by 1 to 2 MHz, but the carries from fine 7 to 8 and from 15 to 16 move it by 3 to 4
steps, about 8 MHz at fast_hot, because the off nodes' wiring weighs more on the small bits
(doc/design_notes.rst, Fine steps at the carries). A carrier that falls in such a step on one
coarse code can often be reached on a neighbouring one. The carrier is open loop. Its code moves
with process, supply and temperature, and the benches find the 2.44 GHz code at each corner by a
search, so the chip must find the code for a channel by its own means. The tuning curve (Curves)
gives the carrier of every coarse code at both ends of the fine bank.

A transmission goes as follows:

1. With tx_request low, set range_select, coarse_word and fine_word. They reach the IP on the next
   edge.
2. Raise tx_request. bias_en rises on the first edge that samples it, and the gate bias and the
   low range's tail reference settle with the tank held.
3. 512 edges (16 us) later en and ready rise, and the carrier reaches 90% of its amplitude
   within the start-up time of Performance. That time holds at every in-band code: the start-up
   rows take the band's lower edge with the fine bank empty and full and a 2.44 GHz code with
   most of it on, at 0.45 V, slow and -20 C, over 8 mismatch samples.
4. Lower tx_request to stop. en falls first, so the tank is held again before the bias goes off.

Performance
-----------

The tables below give every row of the sign-off against its limit. The specification's rows are
binding, and the project's own rows cover what the design needs besides them (start-up growth,
the notch, the held tank, the tail reference, device stress, the carrier current in the vdd
bond wire and the ripple that vdd puts on gb). The source column says whether a figure comes from the model, the schematic or the
extracted layout. Rows that are missed stand in the sign-off's pending list with their causes.

.. include:: results_table.rst

Five rows miss, and signoff/pending lists them with their figures and the attempts made on
each. In the high range the supply pushing at fast transistors, 0.45 V and 85 C is above
50 MHz/V, and the spur from it above -36 dBc, so the spur fails there. The high range is
voltage-limited, its amplitude follows vdd, and the carrier bends against that amplitude, so
the pushing falls from there to fast_hot at 0.55 V by about 80 MHz/V. In the low range the
output at the band's upper edge is above -8 dBm at typical (-7.88 dBm at 7/15) and at fast_hot
(-7.98 dBm at 9/24, 2.4809 GHz, the in-band code nearest 2.4835 GHz that the carrier bench finds there).
The fine switches were widened for start-up, and their series loss had held that edge just under
-8 dBm. The efficiency at the band's lower edge is under 7% at fast_hot, because the drain
network's capacitors move with the cap corner while the carrier's code follows it at the gate. At
2.44 GHz the low range holds at the three corners. The fifth is the model's carrier error, 5.75 MHz at slow_cold at low 3/0, a code
60 MHz above the band near its start-up threshold, while every other code at every corner stays
within 3.8 MHz (doc/model.rst).

The pushing and the spur from it are read at the pushing bench's own 2.44 GHz code at each corner,
which the note under the table names. Runs of the same record at other codes (doc/design_notes.rst,
Pushing by code) put other codes for 2.44 GHz within 4 MHz/V of it at typical and fast_hot, and
the band's lower edge higher, 44.3 MHz/V at typical. slow_cold was run at the bench's code alone.

Three rows come from the model (intank/model.py), whose parameters come from block runs at the
same corner. The model's carrier error compares it with transistor transients on every coarse
code at fine 16 and at both fine ends of the codes that reach the band, except kicked segments
that die away at codes that do not oscillate on the transistors, which it lists. The spur is the model's, from the pushing measured on transistors with FM and AM in phase.
The phase noise is an estimate, because ngspice has no periodic noise analysis. It adds the tank's
noise from .noise through Leeson's formula to the FM that gb's noise makes through the carrier's
measured sensitivity to gb, and it leaves out M1's upconverted 1/f noise and its cyclostationary
noise at large signal.

Curves
------

The title of each curve names its bench, corner, netlist and run. The spur and the curves over
supply and temperature come from the records *Supply ripple on transistors* and *Model over supply
and temperature*, and the others from the output of the benches themselves. Carriers come from
transients at a 4 ps Gear step, which reads a 2.44 GHz carrier about 3 MHz low.

.. image:: tuning.png

Carrier against coarse code at both ends of the fine bank in each range (tuning bench, typical).
Lines are the small-signal resonance of the gate, points the carriers of transients at fine 0, 16
and 31, and the grey band is 2.40 to 2.4835 GHz. The bench starts each run with a 1 pC kick across T1's secondary and
holds each code for 14 ns of it, so the points are steady carriers. A code counts as reached only
where the gate admittance at rest also starts it, because the start from en is judged by the
start-up rows.

.. image:: carrier.png

The antenna port at the 2.44 GHz code in each range, and its spectrum over the last 40 ns with
the first five harmonics marked (carrier bench, typical).

.. image:: startup.png

Start-up from the held state with the gate bias settled, with the envelope and the time at which
it reaches 90% of its final value (startup bench, slow_cold, no mismatch). The high range starts
at the band's lower edge with no fine unit on, at the same edge with the fine bank full, and at a
2.44 GHz code with fine 26, and the low range at its lower edge. The rows take the slowest of 8
mismatch samples as well.

.. image:: pushing.png

vdd stepped by +10 and -10 mV in the high range at the 2.44 GHz code (pushing bench, typical).
Each run is compared with a run without a step at equal times, because the gate bias still
settles and moves the carrier. The pushing is read in the grey window, after the bond wire's ring.

.. image:: spur.png

Sidebands of 2 mVpp at 2 MHz on vdd in the high range at 2.44 GHz, on transistors (the ripple run
less a run without it) and in the model, at each corner against the limit of the spur.

.. image:: supply.png

Carrier and output power over the supply and temperature ranges at the typical process, for
coarse 0, 7 and 15 at fine 16 in both ranges. Points are transistor transients and lines the model
built at the same point. Each carrier is given less the transistors' carrier of its code at
0.50 V and 27 C, so the model's own offset shows at that point too. A point without power is a
run that was still growing at its end.

Layout
------

.. image:: layout.png

The drawn core, from layout/intank_core.tcl (``make layout-plot``). The transformers are outside
it, and their terminals are the pins on its west edge.
