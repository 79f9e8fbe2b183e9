limpid-sar datasheet
====================

limpid-sar is a 9-bit differential SAR ADC on IHP SG13G2 whose sampling is also an FIR filter. It is meant for the sensor hub of a wearable chip, where the supply comes from a 1 MHz buck converter. At 250 kS/s the buck's ripple would fold to DC, and an ordinary SAR would need a continuous-time filter in front of it. limpid-sar puts a notch at 1 MHz instead, with no added analog stage.

The capacitive DAC holds 256 units per side in 16 banks of 16. The banks of one tap sample the input at the same clock edge, one 4 MHz period (250 ns) after the previous tap, and hold it on their top plates. The banks then share charge, which averages the samples with the weights that the bank grouping sets, and the whole array converts the result as one binary DAC. The input is sampled once, and no amplifier is added. You choose the grouping, and with it the filter and the sample rate, on the mode pins of the sequencer.

The IP has two parts. The analog top level (sar_adc) holds the drawn CDAC core with its 16 bank samplers, the StrongARM comparator with its offset trim, and the bottom-plate drivers. The sequencer (sar_sequencer) is synthesisable SystemVerilog on sg13g2_stdcell. It orders the bank sampling of the selected mode and runs the SAR search.

.. figure:: notch_response.png
   :width: 800px

   Response of every mode against its ideal FIR, from the model at corner typical, sample 1 (``make notch-sweep``, doc/results/notch_sweep.txt).

Operating range
---------------

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 30

   * - Quantity
     - Min
     - Typ
     - Max
     - Note
   * - Supplies vdda, vddd
     - 1.08 V
     - 1.2 V
     - 1.32 V
     -
   * - Temperature
     - -20 C
     - 27 C
     - 85 C
     -
   * - Clock clk
     -
     - 4 MHz
     -
     - one tap spacing (250 ns)
   * - Sample rate, no filter
     -
     - 307.7 kS/s
     -
     - 13 clock cycles a conversion
   * - Sample rate, 4-tap
     -
     - 250 kS/s
     -
     - 16 clock cycles
   * - Sample rate, filters A and B
     -
     - 166.7 kS/s
     -
     - 24 clock cycles
   * - Input range, vinp - vinn
     - -0.9 V
     -
     - +0.9 V
     - 1.8 Vpp differential, 1 LSB = 3.516 mV
   * - Input common mode vcm
     - 0.54 V
     - 0.6 V
     - 0.66 V
     - vdda/2
   * - Reference vref
     -
     - 0.9 V
     -
     - the same at every corner
   * - Source impedance of each input
     -
     -
     - 1 kOhm
     - the rejection rows are measured at 1 kOhm; a larger source impedance spreads the tap delays and reduces the 4-tap notch
   * - Analog power, 4-tap mode
     -
     - 2.746 uW
     - 10 uW
     - typical, with reference charge, without the sequencer (see Power)

The corners are named as in the sign-off: typical is tt at 1.2 V and 27 C, slow_cold is ss at 1.08 V and -20 C with wcs passives, and fast_hot is ff at 1.32 V and 85 C with bcs passives. The input common mode follows vdda/2 at each corner (0.6, 0.54 and 0.66 V).

Pins
----

sar_adc
^^^^^^^

The analog top level takes every control from the sequencer through sg13g2_stdcell buffers on vddd, so the sequencer's outputs drive only standard-cell inputs.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 50

   * - Pin
     - Direction
     - Kind
     - Level and function
   * - vinp, vinn
     - in
     - analog
     - vcm +/- 0.45 V each; the differential input
   * - vref
     - in
     - analog
     - 0.9 V; supplies the bottom-plate drivers and the trim capacitors, so it carries the reference charge
   * - vcm
     - in
     - analog
     - vdda/2; clamp level of the samplers and of xp and xn between conversions, decoupled on chip by 940 fF
   * - vdda
     - supply
     - analog
     - 1.08 to 1.32 V; samplers, switches and comparator
   * - vddd
     - supply
     - digital
     - 1.08 to 1.32 V; control buffers and the decision buffer
   * - vss
     - supply
     - analog
     - ground
   * - track15 .. track0
     - in
     - digital
     - vddd; high while bank k tracks, and its falling edge is the bank's sampling instant
   * - share
     - in
     - digital
     - vddd; high closes the share switches of all banks
   * - eq
     - in
     - digital
     - vddd; high shorts xp to xn
   * - cmp_clk
     - in
     - digital
     - vddd; the comparator evaluates while it is high and resets while it is low
   * - dac_pa7 .. dac_pa1, dac_pb7 .. dac_pb1, dac_na7 .. dac_na1, dac_nb7 .. dac_nb1, dac_p0, dac_n0
     - in
     - digital
     - vddd; high drives the bottom plates of that half bit to vref, low to vss
   * - trim4 .. trim0
     - in
     - digital
     - static, vss or vdda; offset trim code (see Offset trim)
   * - cmp
     - out
     - digital
     - vddd; the comparator's decision, high when xp is above xn

sar_sequencer
^^^^^^^^^^^^^

Every pin of the sequencer is digital on vddd. The outputs of the same names connect one to one to sar_adc.

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Pin
     - Direction
     - Function
   * - clk
     - in
     - 4 MHz clock; each tap is one period
   * - rst_n
     - in
     - asynchronous reset, active low; hold it low at power-up (the testbenches hold it low for 400 ns)
   * - en
     - in
     - high to convert continuously; it is looked at only when a conversion starts, so a conversion in progress always finishes
   * - mode[1:0]
     - in
     - filter mode, taken at the start of each conversion
   * - cmp
     - in
     - decision from sar_adc
   * - track[15:0], share, eq, cmp_clk
     - out
     - sampling, share and comparator controls
   * - dac_pa[7:1], dac_pb[7:1], dac_na[7:1], dac_nb[7:1], dac_p0, dac_n0
     - out
     - bottom-plate controls of the split-monotonic search
   * - code[8:0]
     - out
     - result, held until the next result
   * - valid
     - out
     - high for one clock cycle when code is new

During reset every bank holds, share is open, eq is closed and the bottom plates are at their reset levels.

Modes
-----

Each mode groups the 16 banks into taps. A tap of w banks weighs w/16, and tap k samples k clock periods after tap 0, so the response is H(f) = sum of (w_k/16) exp(-j 2 pi f k tau) with tau = 250 ns. Every filter is symmetric, so its group delay is (n - 1) tau/2 for n taps. A conversion takes n + 12 clock cycles.

.. list-table::
   :header-rows: 1

   * - mode[1:0]
     - Filter
     - Banks per tap
     - Taps
     - Cycles
     - F_S
     - First zero
   * - 0
     - none
     - [16]
     - 1
     - 13
     - 307.7 kS/s
     - none
   * - 1
     - 4-tap
     - [4 4 4 4]
     - 4
     - 16
     - 250 kS/s
     - 1 MHz
   * - 2
     - filter A
     - [1 1 1 2 1 2 2 1 2 1 1 1]
     - 12
     - 24
     - 166.7 kS/s
     - 400.0 kHz
   * - 3
     - filter B
     - [4 0 1 1 1 1 1 1 1 1 0 4]
     - 12
     - 24
     - 166.7 kS/s
     - 258.9 kHz

Taps of weight 0 sample nothing. Every filter has unit gain at DC. On transistors, eight DC inputs gave the same codes in modes 1 to 3 and codes within one of them in mode 0, where every bank opens at one edge (design review, Results of the covering runs).

Conversion
----------

A conversion starts at a rising edge of clk while en is high, and the next one starts at the end of the last cycle, so conversions follow each other without a gap. In the table, n is the number of taps, and cycle 0 begins at the starting edge.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Cycle
     - Action
   * - 0
     - Every bank tracks; eq holds xp and xn together.
   * - end of k, for k < n
     - The banks of tap k open, so that edge is tap k's sampling instant.
   * - rising edge of n
     - eq opens.
   * - falling edge of n
     - The share switches close, half a cycle after the last tap and eq opened. The trim capacitors that the code selects rise from vss to vref.
   * - n+1 to n+9
     - Nine decisions. The comparator evaluates while clk is low, and the bit switches at the next rising edge.
   * - n+10
     - code and valid are registered, and the share switches open.
   * - n+11
     - eq closes, and the bottom plates and trim capacitors return to their reset levels.

The share switches open before the bottom plates reset, and eq shorts xp to xn until the next share, so nothing of an earlier conversion, a reset or a long idle reaches the next one. The first conversion after reset is valid, and a mode change takes effect cleanly at the next conversion.

The code is offset binary. For a differential input v = vinp - vinn, the ideal code is 256 + floor(v/3.516 mV), limited to 0 and 511, so the transition from 255 to 256 lies at 0 V. The top-plate parasitic that each bank samples would raise the gain by its share of the bank, and gain-compensation capacitors on xp and xn restore one code per 3.516 mV. Inputs of +/-0.88 V read 4 to 7 and 505 to 508 at the three corners, so they do not clip (extracted core, runs outside CI, design review, Results of the covering runs).

Offset trim
-----------

The comparator's offset is trimmed by 15 capacitors of 8.7 fF on each input in binary groups. When share closes, the selected group's bottom plates rise from vss to vref, which moves that input by vref times the ratio of the trim capacitance to the 5.8 pF on the node. One step is therefore a capacitor ratio, about 1.36 mV at every corner (1.353 to 1.369 mV on the schematic comparator, design review, Comparator). Because the step does not depend on the transistors, a code found once at 27 C and 1.2 V holds at the corners.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Pin
     - Function
   * - trim4
     - Side. High steps xp up, low steps xn up.
   * - trim3 .. trim0
     - Magnitude in steps, 0 to 15 (range about 20.3 mV).

The production trim runs once per part at 27 C and 1.2 V:

1. Set vdda and vddd to 1.2 V, vref to 0.9 V, and both inputs to vcm (0.6 V), so the differential input is zero.
2. For each code that the search asks for, put the code on trim4 to trim0, run one conversion in any mode, and return code[8], the first decision (high when xp is above xn).
3. The search (``limpid.trim.search``) takes the sign from the untrimmed decision and then decides the four magnitude bits from the most significant down, keeping a bit while the decision does not turn over. It needs five conversions.
4. Store the code in the chip's own non-volatile trim and drive it on trim4 to trim0 whenever the converter runs.

.. code-block:: python

   from limpid.trim import pins, search

   def decide(code):
       set_trim_pins(pins(code))           # levels of trim4 .. trim0
       return convert_at_zero_input() >= 256

   code = search(decide)

Here set_trim_pins and convert_at_zero_input stand for your tester's own routines. The offset left after trim is smaller than one step and keeps its sign. Over 30 mismatch samples at each of the three corners, the offset after trim lay between -1.93 and +1.63 mV, against -8.46 to +4.84 mV before trim (comparator_trim bench, schematic comparator, CI's whole sign-off run on commit dd07de9).

Results
-------

The table below is generated by ``make tables`` from the whole sign-off run of each configuration. Its Source column says whether each figure comes from the model, the schematic or the extracted layout, and a row of the converter marked extracted layout (cdac_core) runs the drawn core as extracted with the other blocks as schematic.

.. include:: results/rows.rst

The table comes from CI's whole sign-off run on commit dd07de9 (README, Results). Every row of the specification is built and judged there. The long records below come from the model of one part, corner typical, sample 1, whose parameters the model bench took from block simulations on the extracted core and the whole converter (``make linearity spectra notch-sweep``, files under doc/results).

.. list-table::
   :header-rows: 1

   * - Mode
     - SNDR at -1 dBFS
     - Tone
     - Worst DNL magnitude
     - Worst INL magnitude
   * - no filter
     - 52.36 dB
     - 153.70 kHz
     - 0.345 LSB
     - 0.615 LSB
   * - 4-tap
     - 52.36 dB
     - 31.13 kHz
     - 0.345 LSB
     - 0.615 LSB
   * - filter A
     - 52.24 dB
     - 20.75 kHz
     - 0.345 LSB
     - 0.600 LSB
   * - filter B
     - 52.36 dB
     - 20.75 kHz
     - 0.345 LSB
     - 0.600 LSB

Each SNDR is that of a coherent record of 2048 conversions (spectra.txt), and DNL and INL come from a ramp histogram of 64 hits a code without the comparator's noise (linearity.txt), because noise of zero mean moves no code transition but scatters a short histogram (design notes, DNL from a noisy ramp). The limits of the specification are 49 dB of SNDR in no-filter mode (52 dB as a stretch), 0.7 LSB of DNL and 1.0 LSB of INL.

These figures are for the typical corner. At ff, 85 C and 1.08 V, filters A and B fail the INL row: the nominal part reads 1.229 LSB against 1.0 LSB, from the hold leakage of the banks near the ends of the range (see Known limits).

Rejection around the zeros
--------------------------

A buck converter's frequency drifts with load and temperature, so what matters is the band around each first zero within which the ripple is still held 30 dB down. The table gives that band for the model of the same part (corner typical, sample 1, notch_sweep.txt). Each response is that of a 0.9 V tone at four phases against the passband gain from two DC inputs. The sweep has points 1 % apart within 3 % of each zero and a coarser log grid outside, and each edge is found between two points on the ideal response plus the model's departure from it, interpolated (``python3 -m limpid.datasheet plots`` prints the edges).

.. list-table::
   :header-rows: 1

   * - Mode
     - First zero
     - Rejection at the zero
     - 30 dB band
     - Around the zero
   * - 4-tap
     - 1000 kHz
     - 43.05 dB (at 999.98 kHz)
     - 962.9 to 1021.1 kHz
     - -3.7 % to +2.1 %
   * - filter A
     - 400.0 kHz
     - at least 54.19 dB (at 399.96 kHz, under half an LSB)
     - 381.6 to 418.0 kHz
     - -4.6 % to +4.5 %
   * - filter B
     - 258.9 kHz
     - at least 54.19 dB (at 258.96 kHz, under half an LSB)
     - 251.4 to 265.1 kHz
     - -2.9 % to +2.4 %

The 4-tap notch of the model is deepest near 990 kHz rather than at 1 MHz, because the tap delays fall with the tap index as fewer banks load the source, which shortens the tap spacing. The band of one part at typical is not a guarantee for the corners and mismatch. The rows of the specification hold the 4-tap notch at exactly 1 MHz, at every corner.

Power
-----

The analog supplies and the reference draw 2.746 uW at typical in 4-tap mode at 250 kS/s, against the specification's 10 uW (power bench, transistors with the drawn core as extracted, CI's whole sign-off run on commit dd07de9). The figure includes the charge drawn from vref and leaves out the sequencer.

Area
----

.. list-table::
   :header-rows: 1

   * - Part
     - Area
     - Where the figure comes from
   * - CDAC core (512 units, 16 samplers, share and eq switches, compensation capacitors)
     - 234.42 by 165.64 um, 38,830 um2 (0.0388 mm2)
     - drawn by layout/cdac_core.py; the LVS figure cdac_core.area_um2 of the drawn core's sign-off, held to 0.04 mm2 by a goal
   * - Sequencer
     - 11,379.9 um2 of core, 8,427.9 um2 of cells
     - the stock OpenROAD flow's last run (``python3 flow/sequencer_flow.py``, core_area_um2 and cell_area_um2)
   * - Whole converter
     - about 55,000 um2 (0.055 mm2), an estimate
     - see below, against 0.07 mm2

The whole converter has not been drawn, so its area is an estimate. The comparator, the 30 bottom-plate drivers, the standard cells of the analog top level and the vcm decoupling capacitor were counted from their netlists: each MOS as W times (L + 0.68 um), with the 0.34 um diffusions of its netlist line, each MIM capacitor at its drawn size, and each standard cell at its size in the kit's LEF. That gives 1,202 um2 (comparator devices 48 um2, trim capacitors 167 um2, drivers 43 um2, cells 319 um2, vcm capacitor 625 um2). Four times that, for spacing, wells, guard rings and local routing, is 4,808 um2. With the core and the sequencer's core the sum is 55,018 um2, which leaves about 15,000 um2 of the 0.07 mm2 budget for the routing between the blocks, which is not counted.

Plots
-----

.. figure:: linearity.png
   :width: 800px

   DNL and INL against code for the mode with the largest INL, the other modes in grey, from the model at corner typical, sample 1, without the comparator's noise (``make linearity``, doc/results/linearity.txt). The peaks every 16 codes come from bits 2 to 0 of the DAC, which carry no gain compensation (design notes, Small bits without compensation).

.. figure:: spectrum.png
   :width: 800px

   No-filter spectrum of 2048 conversions of a -1 dBFS tone at 153.70 kHz, from the model at corner typical, sample 1 (``python3 -m limpid.model spectrum``, doc/results/spectrum_no_filter.txt). Its SNDR matches the no-filter row of spectra.txt, which converts the same record.

.. figure:: cdac_core_layout.png
   :width: 800px

   The drawn CDAC core, 234.42 by 165.64 um, drawn by layout/cdac_core.py.

Known limits
------------

These rows are measured and missed, and they stand in signoff/pending.

* A held bank droops at fast_hot by 0.860 to 0.866 LSB over 4 samples, against a budget of 0.25 LSB (0.087 LSB at typical, 0.012 to 0.074 LSB at slow_cold). About 0.27 LSB of it comes before share, through the sampler's inner gate and the open share gates. The rest comes after share, mostly from gate tunnelling of the closed share switches while the bench holds xp and xn at full scale, which a real conversion would bring to vcm within a few decisions. Codes near full scale in the 12-tap modes of a fast part at 85 C can move by up to about one LSB (sampler bench, schematic, CI's whole sign-off run on commit dd07de9).
* Filters A and B fail the INL row at ff, 85 C and 1.08 V, a crossing outside the locked corners: the nominal part reads 1.229 LSB against 1.0 (0.619 LSB in 4-tap mode, 0.542 LSB without a filter), from the model on the extracted core (row nominal_inl_low_supply, CI's whole sign-off run on commit dd07de9). Near the ends of the range the held banks leak through their off switches, and in the 12-tap modes they hold for six cycles on average, so the shared sample moves towards mid-scale by about 1.35 LSB at full scale, 0.34 LSB at 0.8 V and 0.18 LSB at 0.75 V (the model's leakage table and its mean hold of 1.5 us). The transmission-gate samplers were sized against this case as far as their on-resistance at slow_cold and their injection at typical allow (design notes, Hold leakage at the fast, hot, low-supply crossing).
* The injection of a bank's sampler departs from a straight line by 0.474 LSB at fast_hot, against 0.25 LSB (0.201 LSB at typical, 0.221 LSB at slow_cold). It comes from the channel charge of the inner gate, which must stay at about 10 kOhm for slow_cold.
* The largest voltage across any MOS of the samplers and the array reaches 1.370 V at fast_hot, 50 mV over the 1.32 V thin-oxide rating, from Miller overshoot at the sampler's inverter outputs and coupling into the outer gates.
* A converter run on the extracted core costs 5.6 to 9.0 CPU-minutes for eight conversions and 4.9 to 5.4 for six, against the ceiling of 4, and an agreement run 7.7 to 8.4 against 6 (CI on commit 52a0932). The whole CI run took 154.9 CPU-minutes against the plan's 160, and 169.9 in another run of the same design (README, CPU time). Plan for this if you simulate the converter on transistors.
