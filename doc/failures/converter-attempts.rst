Converter duty under mismatch, three attempts
=============================================

The specification's row asks for 50 ± 3% duty at 625 MHz in five mismatch samples at each corner.
Three attempts are recorded, each measured with the converter testbench, and none holds at every corner.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Design
     - Duty at 625 MHz, min to max
   * - 1
     - Folded stage with lvt PMOS diode loads and mirrors, inverter output (the design in spice/converter.spice)
     - 48.45 to 54.89% at tt, seed 1
   * - 2
     - The same stage resized: halved PMOS, longer NMOS mirrors, a 1:3 mirror, two output inverters, a feedback inverter
     - spreads of 1.5 to 4.8% (one sigma) at tt, seed 1, on a recorded ring waveform
   * - 3
     - lvt NMOS followers into a cross-coupled NMOS stage with no lvt PMOS
     - 48.03 to 52.10% at tt, 48.47 to 51.78% at ff_cold, 45.80 to 51.28% at ss_hot, seeds 1 to 5

The third design cut the spread by about four times, but it sits at 48.5% at ss_hot without mismatch and at 43.9% at 290 MHz, and it was not run in the line or the closed loop.
It was therefore not adopted, and the folded converter stays in the design while the row stays open.
A stage that times both output edges from the same kind of input edge, with a corner-tracking sink, is the next step.

Four further redesigns, aimed at the plan's 150 ps delay and 0.7 ps spread, are recorded with their figures and the input-pair bound in the note on the converter redesign towards 150 ps and 0.7 ps.
