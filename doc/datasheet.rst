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

The figures below were read from the bench run folders of the ``.ci/run``
of commit bd750c8 on 2026-12-23, on a clean clone, before that run had
ended. That run takes longer than the session that started it (see the
design failures on the kit flip-flops), so it gave no verdict, and the rows
whose benches had not finished are marked as not read. Every value is the
worst at its corner over the op-amps, clock phases and temperatures that
the row names.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - Source
   * - gain_wide, gain at 0.25 fc
     - -1 to 1
     - -0.303
     - -0.305
     - -0.311
     - dB
     - transistors
   * - gain_narrow
     - -1 to 1
     - -0.308
     - -0.309
     - -0.314
     - dB
     - transistors
   * - thd_wide, 1 Vpp differential out
     - at most -50
     - -84.4
     - -81.1
     - -89.2
     - dB
     - transistors
   * - atten_wide, 2.2 fc to fs/2
     - at least 30
     - 36.24
     - 36.24
     - 36.24
     - dB
     - model
   * - atten_narrow
     - at least 30
     - 36.24
     - 36.24
     - 36.24
     - dB
     - model
   * - model_cutoff_wide, -3 dB point
     - 0.99 to 1.01
     - 0.9973
     - 0.9975
     - 0.9970
     - fc
     - model
   * - model_ripple_wide, 0 to fc/1.150
     - at most 0.6
     - 0.569
     - 0.569
     - 0.569
     - dB
     - model
   * - pm_wide, -40 to 85 C
     - at least 55
     - 85.1
     - 82.3
     - 88.1
     - deg
     - transistors
   * - pm_narrow, -40 to 85 C
     - at least 55
     - 68.6
     - 64.7
     - 72.2
     - deg
     - transistors
   * - cm_pm_wide, -40 to 85 C
     - at least 45
     - 74.0
     - 77.5
     - 69.6
     - deg
     - transistors
   * - cm_pm_narrow, -40 to 85 C
     - at least 45
     - 63.8
     - 63.0
     - 63.7
     - deg
     - transistors
   * - dc_gain, both ranges, -40 to 85 C
     - at least 60
     - 67.0
     - 67.9
     - 65.7
     - dB
     - transistors
   * - power_wide
     - at most 180
     - 126.8
     - (95.8)
     - (165.1)
     - uW
     - transistors
   * - power_narrow
     - at most 50
     - 40.5
     - (28.9)
     - (57.4)
     - uW
     - transistors
   * - dr_wide (stretch)
     - at least 66
     - 75.3
     - 75.2
     - 75.6
     - dB
     - model and noise estimate
   * - agreement, wide range only
     - at most 0.3
     - 0.005
     - 0.007
     - 0.012
     - dB
     - model against transistors
   * - function, range_cm, range_bias, startup
     - as locked
     - not read
     - not read
     - not read
     -
     - transistors

Power is specified at tt only, and the other corners are given in
parentheses for reference. "Transistors" means the whole circuit as
transistors, with the op-amps extracted and ctrl as extracted kit cells.
The in-band noise is 218.2 uVrms at tt, against 250 uVrms (``make noise``
of 2026-12-23 on the present capacitor counts). It is an estimate from
.noise of one op-amp schematic plus sampled kT/C, not a noise simulation
of the switched filter. The agreement values of the table were
computed with ``agree``'s own measurement from the wide-range records that
its command had left in the CI run folders before it ended (the model at
-0.298 dB at every corner, the filter from -0.303 to -0.311 dB). In the
narrow range ``agree`` gave 0.0093 dB at tt in a ``signoff sim`` run of
commit bd750c8's tree.

The control logic has 0 failures in 7,266 checks of ``ctrl_bench``, no
unknown output after reset on the RTL and on the gate netlist, and through
the stock OpenROAD flow no routing, antenna or DRC violation, 0.651 ns of
worst slack at the slow corner and 0.151 ns at the fast corner with 5 %
derates (hold sets both). These come from ``signoff sim`` of 2026-12-23 on
the tree of commit f654f2d. In the transistor runs the ready count is not
yet reliable (see the pending list).

Op-amp
------

Measured by ``model_wide`` and ``model_narrow`` on the extracted op-amp in
the same CI run, and given to the model at each corner:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - DC gain, wide / narrow
     - 71.4 / 68.3 dB
     - 73.0 / 69.2 dB
     - 67.3 / 65.7 dB
   * - unity-gain frequency into 2 pF + 6 pF, wide / narrow
     - 2.43 / 0.63 MHz
     - 2.67 / 0.58 MHz
     - 2.37 / 0.69 MHz
   * - slew per side, wide / narrow
     - 0.85 / 0.25 V/us
     - 0.72 / 0.22 V/us
     - 0.96 / 0.28 V/us
   * - differential swing at 1 % error, wide
     - 1.79 V
     - 1.61 V
     - 1.90 V

The op-amp layout is shown below (``make layout-png``).

.. image:: ota_layout.png

The frequency response, THD against amplitude and common-mode plots are
made by ``make plots`` (``tools/datasheet_plots.py``), which has not been
run with ctrl in the filter yet.
