The model saw drives while tracking that the logic never made
---------------------------------------------------------------

With the triggered mode's logic, the model counted 8 drives while tracking in the Verilator build and
32 in the Icarus build on four ideal conversions. The TG gates of one falling edge reached the model
before the driver gates of the same edge, in the simulator's own order, and each step through a short
was counted. Those steps also started the tracking from the midpoint of the references. The model now
takes the gates 1 ps after they move. The Verilator build also started with every flop at 0, so the
first nanoseconds showed the TGs on with every driver on vrefn. The model is now built with
``--x-initial-edge``, as the cosim library is, and the conversion testbench ignores the rising edge of
``valid`` that this shows under the reset at time zero.

valid stayed high in standby
----------------------------

The first clock root slept from the rising edge after a conversion that ended in standby, so the
falling edge at which ``valid`` should fall never came, and the logic bench counted 362 failures.
The branches now sleep only once ``valid`` is low, one period later.

The clock tree builder delayed the switch gates by 0.5 ns
---------------------------------------------------------

With the falling-edge branch behind a NOR gate, the tree builder balanced the start flop, which
the clock pin drives directly, against the gated branch with nine delay buffers, and the driver
gates left the logic 1.58 ns after the clock edge at the slow Liberty corner.
``-delay_buffer_derate 0`` did not stop it in this build. The tree builder now runs with
``-no_insertion_delay`` on the clock-gated branches alone, and each NOR drives its clock pins
directly.

Synthesis buffered the ports behind a submodule
-----------------------------------------------

Flops placed in a small submodule drove their ports through a net of another name, so synthesis put
a buffer in front of each port (0.14 ns at the slow corner), and the flow's buffer removal kept those
whose flop also fed the logic. ``n_on_n[6]`` arrived 1.02 ns after the clock edge. The switch-gate
flops are now placed in the top module, and the flow removes the netlist's buffers before the
floorplan.

The hold repair stopped on a protected buffer
---------------------------------------------

Buffers that kept the code logic's load off the driver gates were protected from the buffer
removal, and the hold repair for the data register, whose clock comes through a clock gate, then
stopped with RSZ-3009 when it tried to buffer the driver flop's output. The taps are now
inverters, which the buffer removal leaves alone, so they need no protection, and the hold repair
buffers the data paths behind them.

A driver released after the reset switches closed
-------------------------------------------------

With the drivers and ``top_reset_n`` each straight from a flop, ``n_on_n[5]`` lagged
``top_reset_n`` by 54 ps at F0 at the slow Liberty corner, against 40 ps, and the flow's hold repair
did not mend a data check. ``top_reset_n`` now leaves its flop through two inverters, and the MSB
drivers take two NOR gates of their group's latch, so that their clock is as early as the switch
gates'. The driver now leads by 15 ps at the fast corner and 51 ps at the slow one.

A weak clock gate put track_n at 1.26 ns
----------------------------------------

With ``sg13g2_nor2_1`` gates in the clock root, the switch gates' gate drove six clock pins with a
0.56 ns slew, and ``track_n`` left the logic 1.26 ns after the clock edge at the slow Liberty
corner. The root's gates are ``sg13g2_nor2_2``, and valid and the clock gates have a NOR of their own.

A sine sample on a threshold
----------------------------

The power window's sine started at 0 mV, which is the 127/128 threshold, and the ideal comparator
gave 127 against the bench's quantiser's 128. The sine is now half an LSB up, so that no sample
falls on a threshold.

The routed logic's power stays over its budget
----------------------------------------------

The flow reads each register at about 6.2 uW at 100 MHz from its clock pin alone, twice the
Liberty's own energies. OpenSTA's ``report_power`` weights each conditional internal-power table of
an input pin by its condition and then adds the unconditional table on top, so a flop's clock pin
and a latch's gate pin are counted twice. With the switch-gate flops clocked on every edge the logic
drew about 215 uW in continuous conversion (``logic_flow`` with three NOR branches and no gating
beyond standby). Every figure below is from the ``logic_flow`` bench on the routed netlist, with
the activity of the logic bench run on that netlist, at the typical Liberty corner.

The first attempt clocked each group of switch-gate flops only at the edges at which it may change:
the MSB drivers at F0 and from F2 to F6, the LSB drivers at F2 and from F6 to F0, and the other switch
gates when any of them changes, each group behind a latch and a NOR gate. It drew 171.8 uW in
continuous conversion and 7.9 uW in standby. The second split the drivers into four groups with
exact enables, and drew 186.7 uW, because the two further latches and their enable logic cost more
than the clock edges they saved. The third dropped the latch that times the TG opening at R2 and
takes that edge from the LSB group's latch, and drew 168.0 uW. With the extra NOR gates that the
output budget and the break-before-make check then needed, the logic draws 167.9 uW in continuous
conversion, against 150 uW, and 7.9 uW in standby. Of the continuous figure, the 19 switch-gate
flops take 97 uW, the four latches 17 uW and the five NOR gates of the clock root 10 uW.

One NOR for the MSB group released the drivers late
---------------------------------------------------

With the P-side and N-side MSB flops on one NOR of their group's latch, so that the two flops of a
driver shared a clock net, the NOR drove eight clock pins and their clock arrived 0.26 ns after the
falling edge at the slow Liberty corner, against 0.14 ns for the switch gates' flops.
``n_on_n[4]`` then lagged ``track_n`` by 131 ps at F0, against 40 ps, and the hold slack fell to
-91 ps. The group's latch now drives two NORs again, but split by bit (7 and 6 on one, 5 and 4 on
the other) rather than by side, so that each NOR drives four flops and the two flops of a driver
still share a clock net.

The two gates of an MSB driver stay more than 40 ps apart at the slow corner
----------------------------------------------------------------------------

The check that holds the two gates of one driver within 40 ps of each other, where both move, is
in ``flow/driver_pairs.sdc``, which the flow's report reads after the design's constraints, so that
the check has a figure of its own (``driver_pair_skew_ns``) and stays out of the hold slack. It is
not met at the slow Liberty corner. Every figure below is the worst skew of that check, with the
flow's 5 % derate, from ``flow/run.sh`` on the routed netlist.

========================================================  =========  =========
Logic                                                     slow (ps)  fast (ps)
========================================================  =========  =========
Two flops for every driver, one NOR for each side         136        59
One flop for each LSB bit, both MSB sides on one NOR      121        51
One NOR for each pair of MSB bits                         100        43
Taps on the inverted outputs of both MSB flops of a bit   90         38
========================================================  =========  =========

The last row is the logic as it stands, so the check is met at the fast corner (slack 1.6 ps) and
missed by 50 ps at the slow one. Two causes add up there.

OpenSTA credits the common path of a data check only up to the clock pin of the launching flop, as
a test netlist of one flop driving two ports showed, so the derate acts on the flop's own
clock-to-output delay on both sides. At the slow corner that
delay is 0.35 to 0.45 ns, and the derate alone makes 35 to 45 ps of skew, even for two ports on one
net. The LSB drivers, whose two gates share a net, read 42 to 49 ps at the slow corner and under
24 ps at the fast one.

An MSB driver must be released in reset (``p_on_n`` at 1, ``n_on`` at 0), and the kit's flops reset
to 0 only, so one of its gates comes from a true output and the other from an inverted one. The
true output of ``sg13g2_dfrbp_1`` rises about 60 ps after the inverted one at the slow corner and
falls with it, so no load on either balances both edges. Without the derate, the worst MSB pair is
52 ps apart at the slow corner and 23 ps at the fast one (``n_on_n[6]`` behind ``p_on_n_n[6]``).
The taps that the logic reads the code through sit on the inverted outputs, which tunes the pairs
for the fast corner, where the derate leaves room for it.

Verilator refused the MSB registers on two clocks
-------------------------------------------------

With bits 7 and 6 of the MSB registers in one ``always_ff`` block and bits 5 and 4 in another, on
the two MSB NORs, the cosim build stopped on ``MULTIDRIVEN``. Outside synthesis both NORs are the
same signal, so the behavioural branch clocks the four bits in one block.

One termination flop put track's edge at R2 at 0.997 ns
-------------------------------------------------------

With both termination gates on one flop, the placement moved the clock root, and ``track`` left the
logic 0.997 ns after the rising edge at R2 at the slow Liberty corner, against 1 ns. The path runs
from the clock pin through the root's OR gate, the LSB group's latch, ``track_hold`` and
``track_gate``. The root's OR gate is now ``sg13g2_or2_2``, and ``track`` leaves 0.932 ns after the
edge.

A second latch for the MSB group saved nothing
----------------------------------------------

We clocked bits 5 and 4 behind a latch of their own, at F0, F2, F4, F5 and F6, and bits 7 and 6 at
F0, F2, F3 and F4, which saves twelve flop clock edges each conversion. The logic drew 142.8 uW in
continuous conversion against 142.5 uW without the latch, because the latch's gate pin sees every
clock edge, and ``track`` left 1.010 ns after R2. The MSB group keeps one latch.

The routed logic's power met its budget at the fourth attempt
-------------------------------------------------------------

An LSB driver's two gates are equal in every state, and its P side is the complement of its N
side, so one flop now serves the four gates of an LSB bit, each output driving its side's two ports
on one net. This needs no buffer: with ``SYNTH_INSBUF = 0`` synthesis leaves the shared net alone,
and OpenROAD places and routes a net with two ports. Both termination gates likewise share one flop,
and the result register's clock gate drives its eight flops without a tree. The logic has 33 flops
(14 of them for the switch gates) and draws 144.15 uW in continuous conversion, against 150 uW, and
7.90 uW in standby, against 10 uW. The goal of 100 uW is still missed. Of the continuous figure, the
eight MSB flops take 43 uW, the four LSB flops 25 uW, the four latches 17 uW, the gates of the clock
root 12 uW, the data register 9 uW and the start flop 6 uW. These figures are from the
``logic_flow`` bench (``signoff sim`` at the typical corner), on the routed netlist with the
activity of the logic bench run on it, at the typical Liberty corner. OpenSTA still counts each
clock pin and latch gate twice, as the previous entry describes.
