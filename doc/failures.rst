Design failures
===============

Each failure met while the design was built, with its cause and the fix that is now in place.

Logic
-----

Verilator start state
   In the whole-circuit transient rst_n starts low and never falls, so the registers never saw their reset. Verilator starts every register at 0, so sample never came on and the DAC began at 0. Every register now resets to 0, and the start vector comes from an output inversion, so the all-zero state is the reset state.

Reset released with the clock low
   sample then fell on the next rising edge, together with the drive swap. The logic now stays in cycle 0 until the falling-edge register has seen a falling edge.

Unknown check in Icarus
   ``$isunknown`` in Icarus 13 returned 1 for a concatenation of known bits. The testbench compares a reduction xor against ``1'bx`` instead.

Drive switch and DAC driver
---------------------------

Switch leakage
   With L = 0.15 um the drive switch leaked 0.42 nA from VREF at tt. L = 0.5 um brought it to 0.26 pA.

Logic leakage at ff_hot
   Minimum-length gates in the break-before-make logic drew about 10 nA from VDDA at ff_hot, 8.3 pJ a swap. L = 1 um to 2 um brought it to 0.06 pJ.

Non-overlap
   With L = 0.5 um delay inverters the non-overlap was only 0.09 ns. L = 1 um NOR gates and L = 2 um delay inverters give 1.4 ns to 3.1 ns.

Benches
-------

Analysis run twice
   A ``tran`` inside ``.control`` under ``ngspice -b`` ran the analysis a second time after the control block, and every ``.meas ... param=`` failed on the second pass. A deck either keeps the ``.tran`` card and only saves in ``.control``, or ends its control block with ``quit``.

Settling measure caught a later crossing
   ``rise=last td=`` found a bump at the opposite edge and reported 460 us of settling. Each ``when`` measure is now limited to its own half period with ``from`` and ``to``.
