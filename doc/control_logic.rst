Control logic
=============

The mixer's RANGE pin and TRIM[4:0] word are driven by ``eismixer_ctrl``
(``rtl/eismixer_ctrl.sv``), a small configuration register in SG13G2 standard cells
on the 1.2 V logic supply. A host writes it over a five-bit parallel bus, one word
for each rising clock edge on which ``load`` is high. The register holds a trim word
for each range, and the pins always show the selected range together with that
range's own word.

We keep the two trim words in the register, not in the host, so that a range change
is one write. The trim search of the mixer solves a code for each range
(``make trim``), and both codes are loaded once after power-up.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 66

   * - Port
     - Direction
     - Width
     - Function
   * - ``clk``
     - in
     - 1
     - register clock, 50 MHz (20 ns)
   * - ``rst_n``
     - in
     - 1
     - asynchronous reset, active low
   * - ``load``
     - in
     - 1
     - write strobe, sampled on the rising edge of ``clk``
   * - ``addr``
     - in
     - 2
     - register address
   * - ``data``
     - in
     - 5
     - write data
   * - ``range_o``
     - out
     - 1
     - RANGE pin of the mixer, 1 selects the linearity range
   * - ``trim_o``
     - out
     - 5
     - TRIM[4:0] pins of the mixer, ``trim_o[4]`` the MSB

Register map
------------

.. list-table::
   :header-rows: 1
   :widths: 10 14 16 14 46

   * - Address
     - Register
     - Field
     - Reset value
     - Function
   * - 0
     - CTRL
     - ``data[0]``
     - 0
     - range select: 0 high gain, 1 linearity range. ``data[4:1]`` are ignored.
   * - 1
     - TRIM_HG
     - ``data[4:0]``
     - 10000b
     - trim word applied in the high-gain range
   * - 2
     - TRIM_LIN
     - ``data[4:0]``
     - 10000b
     - trim word applied in the linearity range
   * - 3
     - reserved
     - none
     - none
     - writes are ignored

After reset the mixer is in the high-gain range with the DAC at midscale (10000b),
where it is balanced.

Pin behaviour
-------------

Every pin is the output of its own flip-flop, through one output buffer that the
flow inserts, so the pins never glitch and move only on a rising edge of ``clk``.
The pin word is chosen from the register's next state:

- a write to CTRL changes RANGE and loads TRIM with the newly selected range's word on
  the same edge, so no cycle shows the new range with the old range's word;
- a write to the active range's word changes TRIM on that edge;
- a write to the inactive range's word changes no pin, and the word appears when its
  range is selected;
- loads on consecutive edges are all taken, each from the bus value at its edge.

An asserted ``rst_n`` clears the pins at once, without a clock. It should be released
away from a rising edge of ``clk``, as the recovery and removal times below require.

Pin timing
----------

The register is constrained at 20 ns with 4 ns of the period given to the host on the
input side and 4 ns to the receiving logic on the output side. The inputs may change
right at the edge (zero minimum input delay), so the block provides its own hold. Each
input is driven by an ``sg13g2_buf_1`` and each output carries 20 fF.

Figures are from OpenSTA on the routed block with capacitance and resistance
extracted by OpenRCX. A 5% derate is applied to every cell and wire delay (late paths
1.05, early paths 0.95). Setup figures are taken at the slow library
(1.08 V, 125 C) and hold figures at the fast library (1.32 V, -40 C). The platform has
a single extraction rule set, so both corners use the typical wires.

.. list-table::
   :header-rows: 1
   :widths: 52 16 32

   * - Figure
     - Value
     - Note
   * - clock period
     - 20 ns
     - 50 MHz
   * - input setup time before the rising edge, slow
     - 2.65 ns
     - worst input, ``rst_n`` recovery included
   * - input hold time after the rising edge, fast
     - -0.21 ns
     - worst input, ``rst_n`` removal included
   * - clock to output, slow
     - 0.95 ns
     - latest pin
   * - clock to output, fast
     - 0.29 ns
     - earliest pin
   * - worst setup slack, slow
     - 13.35 ns
     - every path, derated
   * - worst hold slack, fast
     - 0.20 ns
     - every path, derated

The times at the pins are taken against ``clk`` at its pin, so they include the
block's clock tree.

Implementation
--------------

``benches/flow.py`` (``make flow``) runs the RTL through the stock OpenROAD flow of the
kit for the ihp-sg13g2 platform, from Yosys with ``read_slang`` to a routed GDS. The
settings are in ``benches/flow/config.mk``:

- a 100 by 100 um die with a 65 by 65 um core, which leaves room for the platform's
  power ring;
- the flow repairs timing at both the slow and the fast corner
  (``CORNERS = slow fast``), with a hold margin of 0.2 ns to keep the derated hold
  slack positive;
- clock tree leaves of at most 8 sinks, because the library's fanout limit of 8 binds
  the tree too;
- routing tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5)
  and a global-routing layer adjustment of 0.3;
- filler cells without decap cells, placed before detailed routing.

The block holds 16 flip-flops and, after repair, 707 instances with the fillers
(1744 um² of cells, 45% of the core). The flow runs with ``NUM_CORES = 1``, and
OpenROAD and KLayout on one thread. No stage of the flow takes a seed, and three runs
gave the same figures.

Verification
------------

The register is checked by two command benches of ``signoff/eismixer.toml``.

``ctrl`` (``benches/ctrl.py``, ``make ctrl``) compiles the RTL with Icarus Verilog
(``iverilog -g2012``) and runs two testbenches:

- ``benches/ctrl/ctrl_tb.sv`` holds a reference model of the register and compares
  both pins with it after every rising edge, before every falling edge and 1 ns after
  reset is asserted. The stimulus writes every value to every address in both ranges,
  changes range with the ignored CTRL bits set, loads on consecutive edges, asserts
  reset in the middle of a load sequence, writes the reserved address and ends with
  4000 cycles of random traffic from a fixed seed with occasional resets. A range and
  address pair that was never loaded also counts as a failure. It prints
  ``failures``.
- ``benches/ctrl/reset_tb.sv`` drives every input to X for three clock edges, then
  asserts reset and checks every pin bit for X or Z at each clock edge through reset,
  idle cycles with X on the bus, and three writes. It prints ``unknown_after_reset``.

A compile error, a simulator error or a missing figure line fails the bench.

``flow`` (``benches/flow.py``, ``make flow``) runs the flow above in its own folder,
then times the routed design with ``benches/flow/timing.tcl`` and runs the platform's
``sg13g2_maximal`` KLayout deck on the final GDS. It also runs both testbenches on the
routed netlist with the kit's cell models, and stops unless both print 0. It prints
``setup_slack_ns``, ``hold_slack_ns`` and ``violations``, the sum of the detailed
router's remaining violations and the DRC markers. It fails when any step fails,
when the timing setup leaves a port or endpoint unconstrained, or when a report
cannot be read. The parsing of these reports is tested in ``tests/test_logic.py``.

.. list-table::
   :header-rows: 1
   :widths: 30 34 18 18

   * - Row
     - Figure
     - Limit
     - Result
   * - logic_bench
     - ``ctrl.failures``
     - 0
     - 0
   * - logic_reset
     - ``ctrl.unknown_after_reset``
     - 0
     - 0
   * - logic_setup
     - ``flow.setup_slack_ns``
     - at least 0
     - 13.35 ns
   * - logic_hold
     - ``flow.hold_slack_ns``
     - at least 0
     - 0.20 ns
   * - logic_violations
     - ``flow.violations``
     - 0
     - 0

The flow bench took between 89 s and 116 s of CPU time (user plus system) in three
runs on a shared machine.

The planted fault ``tests/faults/logic_trim_word.patch`` swaps the two words at the
pin select, so that the high-gain range shows the linearity range's word. Both words
reset to 10000b, so only the command bench's reference model can see it, and the
``logic_bench`` row must fail.

Limits of the checks
--------------------

- The DRC runs with the deck's density rules switched off. They are global rules and
  rules over 800 um windows, which are judged on the chip after its fill. On this
  block without fill they fire once on every layer (15 markers with the minimal deck).
- The routed layout is not compared with its netlist, because the flow's ``make lvs``
  fails as installed.
- The routed netlist is simulated without delays. No timing simulation with
  back-annotated delays was run, so the figures above rest on OpenSTA alone.
