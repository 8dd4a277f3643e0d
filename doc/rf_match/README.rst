RF input match attempts
=======================

The RF input is matched at the top level by the network of ``spice/eismixer.spice``
(block RF MATCH): a series cmim in each line, a centre-tapped shunt inductor with its
tap to ground through an rsil, and rsil padding from each core pin to ground. Its
spread budget and results are in ``doc/design_notes.rst`` (Matched RF input).

The three patches here are the attempts made before it, on the voltage-driven input.
Each is kept as it was run and is not part of the design.

.. list-table::
   :header-rows: 1

   * - Patch
     - Attempt
     - Outcome
   * - ``a_shunt_termination.patch``
     - 100 ohm rsil across the pins
     - noise figure row broken
   * - ``b_common_base.patch``
     - common-base stage a side
     - high-gain gain row at slow_hot broken
   * - ``c_reactive_match.patch``
     - unpadded Q = 10 shunt inductor, two halves to ground, 118 fF series cmim
     - 9.87 dB at fast_cold, tuning not centred

``make rfmatch ATTEMPT=NAME`` copies the project to ``build/rf_match/NAME``, takes the
RF MATCH block out of the copy's top level so that the core sits on the pins again,
applies the patch and runs the benches of ``benches/rf_match.py`` there.
``ATTEMPT=baseline`` runs the voltage-driven input without a patch, and
``ATTEMPT=matched`` runs the copy with the match as it stands.
