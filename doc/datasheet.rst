minnow-ladder datasheet
=======================

minnow-ladder is a fully differential third-order elliptic switched-capacitor
low-pass filter on SKY130 1.8 V devices, for the baseband of a narrowband
sub-GHz receiver. Its -3 dB frequency fc is fs/32, so the clock sets the
band. In the wide range a 640 kHz clock gives 20 kHz, and in the narrow
range a 160 kHz clock gives 5 kHz, with the op-amp currents cut by four.

Function
--------

The filter realises a doubly terminated LC ladder with 0.5 dB of ripple and
a transmission zero at 2.51 fc as a leapfrog of three bottom-plate
integrators. Integrators 1 and 3 integrate in phase 1 and integrator 2 in
phase 2, and the prototype's C2 is a pair of unswitched coupling capacitors
between integrators 1 and 3. Every capacitor is a whole number of
cap_mim_m3_1 units of 0.2 pF, 96 units on each side. Each op-amp is a
Miller-compensated two-stage with a push-pull class-AB output held by a
floating current source, and a switched-capacitor dynamic CMFB. The control
logic synchronises the range request and flags the settled filter.

.. code-block:: text

               +---------+    +---------+    +---------+
    inp/inn -->| int 1   |--->| int 2   |--->| int 3   |---> outp/outn
               | ota xo1 |<---| ota xo2 |<---| ota xo3 |
               +---------+    +---------+    +---------+
                    ^      C2 coupling (1 <-> 3)   ^
     clk ---------> clkgen --> p1 p1d p1db p2 p2d p2db
      |
      +---> ctrl <-- range, rst_n
             |  \--> ready
             v
     ibias -> bias --> ib1 ib2 ib3
     vdd ---> vref --> vcmo (vdd/2), vcmi (0.28 vdd)

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 1.62 to 1.98 V
   * - ``inp``, ``inn``
     - input
     - differential input, common mode 0.9 V, from 1 kohm differential
   * - ``outp``, ``outn``
     - output
     - differential output, common mode vdd/2, 2 pF load each
   * - ``clk``
     - input
     - filter clock, 640 kHz wide or 160 kHz narrow, 1.8 V CMOS with 2 ns edges
   * - ``range``
     - input
     - 1 requests the wide range, 0 the narrow range; synchronised by ctrl
   * - ``rst_n``
     - input
     - active-low reset of ctrl, asserted at once and released through two
       flip-flops
   * - ``ready``
     - output
     - rises on the 128th clock edge after reset and the 64th after a change
       of the synchronised range, and falls at reset and at each change
   * - ``ibias``
     - input
     - 1 uA reference current sourced into the pin

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - supply
     - 1.62 to 1.98 V
   * - temperature
     - -40 to 85 C
   * - input
     - 1 Vpp differential output at 0.25 fc for the THD figure
   * - clock
     - 640 kHz (wide) or 160 kHz (narrow)
   * - load
     - 2 pF on each output

A range switch changes both RANGE and the clock. From narrow to wide,
RANGE must rise before the clock speeds up. From wide to narrow, the clock
must slow down before RANGE falls, so that quarter-current op-amps never
run at 640 kHz. The synchronised range reaches the bias two clocks after
the pin, and ``ready`` stays low for the next 64 clocks.

Figures
-------

The corners are tt (1.8 V, 27 C), ss_cold (ss devices, high resistance and
capacitance, 1.62 V, -40 C) and ff_hot (ff devices, low resistance and
capacitance, 1.98 V, 85 C). Rows with temperatures of their own report the
worst over -40, 27 and 85 C at each corner. The source column says what was
simulated. In every transistor row the op-amps are the netlist extracted
from their layout (capacitance only), the control logic is the kit's cells
extracted from the kit's layouts, and the clock generator, bias, vref and
the capacitor arrays and switches are schematics with junction areas and
estimated wire loads. Model rows come from the real-number model with the
op-amp's gain, bandwidth, slew and swing measured on the extracted op-amp
at the same corner.

The figures are not filled in yet. They are taken from the first sign-off
run with ctrl in the top level.
