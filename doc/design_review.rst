Design review
=============

Cases from the second review of the plan, as they held for the design. Each row gives the failing
case, its severity, the fix or the reason for none, and the run that covers it.

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Fix or reason
     - Covered by
   * - MR's gate needs a level that follows neither v1 nor the supply. Gated from vdd the
       supply sensitivity is near 95 %/V; an NMOS diode on a loop copy looked scale-free
       (T0 near 1).
     - High
     - MR is gated from vg, a short NMOS diode (MNg) on a 10 uA loop copy. With MNz in
       strong inversion this was indeed near scale-free (T0 0.95 to 0.98 in an open-loop
       sweep), so MNz runs in weak inversion, where v1 moves by n Ut per neper of current.
       The measured return ratio is T0 = 0.37 at tt; the same vg also gates the cascodes of
       MNw and of the iref sink, and the supply sensitivity is 1.3 to 3.0 %/V. A PMOS diode
       to vss was tried and dropped: T0 0.45 but the current fell 2.6 times from -40 to 85 C.
     - stab and psens at tt, ss_cold, ff_hot; sf and fs are listed for the crossings runs
   * - Noise and supply current cannot both be met with the planned mirror chain.
     - High
     - Open. The noise bench reads 26.2 pA/rtHz at tt against 5. The largest terms are
       flicker and thermal noise of the loop's low-current Widlar branch (MPb, MR at 2.4 uA)
       and of the small MNg, multiplied by 1/(1 - T0) = 1.6 and by the 4.1 ratio from the
       Widlar branch to the ZTC branch. Supply current is 101 uA at tt, leaving room for
       larger loop branches.
     - noise at tt; listed in signoff/pending
