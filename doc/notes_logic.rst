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
