Design notes
============

1 Failures met and their fixes
------------------------------

Each failure met on the way is listed below with its cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The gm/ID sweep gave a largest gm/ID of 3.3 for sg13_hv_nmos.
     - The drain and body sources of the sweep had the PMOS signs, so the body was forward biased and the drain below the source.
     - The sources take the device's own sign; the NMOS table now peaks in weak inversion as expected.
   * - The kick measurement read 41 mV for a known 45 mV kick.
     - The value before the kick was read at the phase-2 clock crossing, after the kick had begun.
     - Each kick is referred to the previous sampling instant, where the output is settled.
   * - Op-amp A misses 60 degrees of phase margin at the fast corner (58.4 degrees).
     - The Miller compensation was set at typical.
     - Open: the compensation is to be retuned at fast (signoff/pending).
