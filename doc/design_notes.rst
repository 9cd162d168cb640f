Design notes
============

Each note records a failure met while the cell was designed, with its cause
and the fix that was taken. Block notes follow the notes on the sequencer and
the cell testbench.

Sequencer and cell testbench
----------------------------

Hold switch released on the ramp's own edge
   The first sequencer dropped ``phi_b`` on the clock edge that also moved the
   count past code + pedestal, so the ramp DAC (1 kohm and 1 pF, about 1 ns)
   and the hold switch's driver raced and CB could take part of the next
   97.66 uV step. ``phi_b`` now comes from a falling-edge flip-flop: the count
   reaches code + pedestal on a rising edge and the switch opens half a step
   later, while the ramp is still.

Mode decided before the host could change it
   The slot's phase (search, transfer or idle) was chosen on the boundary edge,
   which is also the edge that raises ``frame_start``, so a host that changes
   ``cal``, ``run`` or the section while the clock is paused could only reach
   the slot after next. Each slot now starts with one idle step in which the
   sequencer latches the section and chooses the phase.

d_cosim passes 32 bits of a port
   A 64-bit output port reached ngspice as its low 32 bits, placed on the first
   32 nodes of the list, with both Icarus (``ivlng``) and Verilator. Every
   d_cosim port of the project is therefore 32 bits or narrower. Icarus keeps
   the ports in their declaration order, so ``rajir_seq_cosim`` has one input
   vector and two output vectors (cell controls, and count with results), and
   the settings that stay fixed through a run are parameters. Nodes are listed
   most significant bit first.

Sequencer not reset in co-simulation
   The host first held ``rst_n`` low from time 0 with no clock edge. Under
   d_cosim the asynchronous reset never saw a falling edge and the sequencer
   started from unknown state. The host now clocks four edges with ``rst_n``
   low.

Unknown host outputs read as half a volt
   The dac bridges turned the host's unknown outputs at time 0 into 0.5 V, which
   the marker integrals counted as time. The bridges now map an unknown level
   to 0 V.

Bolometer current as a ratio of two solved nodes
   The first model divided the pixel voltage by a resistance node of its own,
   which is 0 V in the first operating-point iteration, and ``in`` became NaN.
   The conductance is now a function of the temperature nodes only, and the
   resistance node is written for the testbench to read.

Comparisons in the ngspice control language
   ``if a < b`` in a ``.control`` block is read as input redirection. The
   testbench uses ``lt`` and ``gt``, and a measurement that cannot be made
   (a marker that never asserted, a host that did not finish) prints
   ``cell_failures = 1`` instead of a figure.
