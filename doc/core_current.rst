Core current
============

The core sets its current with the threshold-cancelling MOS resistor. MR runs in
triode with V_DS set by the gate-coupled pair M1/M2, and its gate sits above the
gate of the replica MR' by the V_GS difference of the pair M6/M7. MR and MR' are
identical, so V_TH drops out:

.. code-block:: text

   V_DS,R          = U_T ln(K2/K1)
   V_GS,R - V_TH   = eta U_T ln(K6/K7) + V_ov,R'(I_C)
   I_C             = beta_R V_DS,R (V_GS,R - V_TH - n V_DS,R / 2)

M1 and M2 have their bulks at VSS and M2's source at V_DS,R, so their pair
gives U_T and not eta U_T. M6 and M7 share a source, so theirs gives eta U_T.
V_ov,R' is the residual of MR', which carries I_C as a diode. We evaluate it
with the square law of MR', V_ov,R' = sqrt(2 n I_C / beta_R), because MR' runs
well above threshold in this sizing.

Sized devices
-------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - K2/K1, K6/K7
     - 8, 8
     - whole ladders in parallel (vb_core.spice)
   * - beta_R
     - 2.83 uA/V^2
     - u0 = 0.0319 m^2/Vs and toxe = 4.148 nm of the kit's bin for
       W = 1.5 um, L = 13.7 um, W_eff/L_eff = 1.456/136.8
   * - eta of a ladder
     - 1.44
     - subthreshold slope of one ladder at 0.3 to 0.4 V (scratch DC sweep,
       tt, 27 C, schematic)
   * - n of MR'
     - 1.3
     - slope of sqrt(I) of MR' from 0.9 to 1.0 V (scratch DC sweep, tt,
       27 C, schematic)
   * - U_T
     - 25.85 mV
     - 27 C

Hand evaluation against simulation
----------------------------------

.. list-table::
   :header-rows: 1

   * - Term
     - Hand
     - Simulated, tt
   * - V_DS,R = U_T ln 8
     - 53.8 mV
     - 68.9 mV
   * - eta U_T ln 8
     - 77.4 mV
     - 85.3 mV (V(NG) - V(NR))
   * - V_ov,R'
     - 0.198 V
     -
   * - I_C
     - 32.9 nA
     - 42.6 nA

Solving the three lines together gives I_C = 32.9 nA. The simulated core
current is 42.6 nA, taken as output A at code 13 times 18/42 from the dc bench
at tt (99.4 nA), because IIN carries four pfet units, twice the core branch,
into 36 input units. The dc bench also prints the node voltages of the table
(core_vds_mv 68.9 mV, core_shift_mv 85.3 mV), 2 ms after the supply ramp. The
simulated column comes from the dc bench at tt (``signoff sim`` at tt) with the
six leaves extracted; the schematics gave the same figures to 0.01 mV and
0.01 nA. Most of the gap is V_DS,R. M1 runs at the edge of moderate
inversion at 43 nA, so the pair gives 69 mV rather than 54 mV, and with that
value the same equations give 46.8 nA.

Note that the residual of MR' carries most of the bracket (0.198 V against
77 mV for the M6/M7 term). This is deliberate. A larger V_GS,R - V_TH lowers the
return ratio of the core loop, which the plan's first sizing put at 1 with MR'
near threshold (design review, R10), and the current stays free of V_TH because
MR and MR' still see the same threshold. The loop bench reads a return ratio
of 0.67 at tt (loop bench, signoff sim at tt, six leaves extracted).
