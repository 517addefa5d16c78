.. ==============================================================================
.. logic.rst                     Control logic datasheet
.. ==============================================================================

Control logic
=============

1. Design
---------

The control logic starts the loop, chooses the coarse band, hands the loop
from the frequency-locked helper to the sub-sampling loop, declares and
watches lock, and keeps VTUNE inside its window by stepping the fine bank,
with a carry into the coarse bank where the fine code runs out. It
is synthesisable SystemVerilog under ``rtl/``, one module a file, with
``esspel_logic`` at the top.

Band search, drift tracking and the registers work on six-bit coarse and
fine codes. Both banks are 63 equal thermometer units, and the logic decodes
each code into the bank's lines, so code n sets lines 0 to n - 1.

Almost every register runs on CTRL_CLK, which is REF/2 toggled on the falling
REF edge (78.125 MHz, 12.8 ns). Two registers run elsewhere. The divider
reset DRST is retimed to the rising REF edge, and the divided-clock counter
runs on DIV and is read through a Gray code and a two-flop synchroniser. HI,
LO and DZFLAG are synchronised the same way. RST_N is asserted
asynchronously and released on CTRL_CLK.

The modules are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Module
     - Function
   * - ``esspel_logic``
     - Top level and IP-facing ports
   * - ``ctrl_clock``
     - CTRL_CLK from the falling REF edge
   * - ``reset_sync``
     - Reset release on CTRL_CLK
   * - ``synchroniser``
     - Two-flop synchroniser
   * - ``divider_release``
     - DRST retimed to the rising REF edge
   * - ``divided_counter``
     - Eight-bit Gray counter on DIV with a synchronised binary read-out
   * - ``sequencer``
     - Start-up, band search, acquisition, handover, lock and loss of lock
   * - ``drift_tracker``
     - Fine code, drift steps, carries into the coarse code and their pacing
   * - ``thermometer``
     - Bank code to 63 lines, one instance for C0 to C62 and one for F0 to
       F62
   * - ``registers``
     - Register port and sticky LOL

2. Ports
--------

The ports of ``esspel_logic`` are listed below. Outputs to the analog blocks
reach them through kit inverters in the transistor decks.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Function
   * - RST_N
     - in
     - Asynchronous reset, active low
   * - REF
     - in
     - Reference from the reference buffer
   * - DIV
     - in
     - Divided clock from the TSPC divider
   * - HI, LO
     - in
     - Window comparators, VTUNE above or below the window
   * - DZFLAG
     - in
     - Latched dead-zone flag
   * - REG_ADDR[3:0], REG_WDATA[7:0], REG_WE
     - in
     - Register port on CTRL_CLK
   * - REG_RDATA[7:0]
     - out
     - Read data, registered, one cycle after the address
   * - CTRL_CLK
     - out
     - Logic clock for the register port
   * - PD
     - out
     - Bias power-down
   * - EN
     - out
     - SSCP enable
   * - DZEN, DZWIDE
     - out
     - Dead zone on, wide width selected
   * - DZCLR
     - out
     - Clears the dead-zone flag, one cycle
   * - FB
     - out
     - Fallback setting (R1 raised, helper at its high current)
   * - PRESET
     - out
     - Holds VTUNE at VMID
   * - DRST
     - out
     - TSPC divider reset
   * - C[62:0]
     - out
     - Coarse thermometer, C[i] set for i below the coarse code (a set line
       adds a unit of capacitance), from band search and drift carries
   * - F[62:0]
     - out
     - Fine thermometer, F[i] set for i below the fine code
   * - LOCK
     - out
     - Lock, never asserted with CAL_FAIL
   * - LOL
     - out
     - Sticky loss of lock, cleared by a read of STATUS

3. Registers
------------

The registers are listed below. A read of STATUS is a cycle with REG_ADDR at
3 and REG_WE low. It returns LOL on REG_RDATA at the next edge and clears it
in the same edge, unless a new loss of lock sets it again. Unused addresses
read 0.

.. list-table::
   :header-rows: 1
   :widths: 10 16 10 44 20

   * - Address
     - Name
     - Access
     - Bits
     - Reset
   * - 0
     - CONTROL
     - RW
     - 0 FALLBACK, 1 WARM, 2 POWER_DOWN
     - 0
   * - 1
     - WARM_COARSE
     - RW
     - 5:0 stored coarse code
     - 0
   * - 2
     - WARM_FINE
     - RW
     - 5:0 stored fine code
     - 31
   * - 3
     - STATUS
     - R
     - 0 LOCK, 1 LOL, 2 CAL_FAIL, 3 DRIFT_LIMIT, 4 HI, 5 LO
     - 0
   * - 4
     - COARSE
     - R
     - 5:0 coarse code in use
     - 0
   * - 5
     - FINE
     - R
     - 5:0 fine code in use
     - 31
   * - 6
     - STATE
     - R
     - 2:0 sequencer state (section 4)
     - 0
   * - 7
     - CARRY
     - RW
     - 5:0 fine units that one coarse step is worth (section 4.2)
     - 9

4. Sequence
-----------

4.1 Normal operation
~~~~~~~~~~~~~~~~~~~~

After reset, and whenever POWER_DOWN is cleared, the sequencer releases PD
and waits 79 cycles (1.011 µs) with PRESET on. WARM is read at the end of
this wait, so the stored codes and WARM may be written during it.

Band search holds PRESET, sets the fine code to its mid-code of 31 and finds
the coarse code by successive approximation from the top bit. Each trial holds
DRST for 4 cycles (51.2 ns) while the bank settles, releases it, and reads the
count of divided rising edges 64 cycles (128 reference cycles) after the
release. DRST is released on the rising REF edge, half a reference period
after the count window opens. A reset divider gives its first rising edge at
the first DIV4 rise after release, earlier than half a divided period, so a
count of 128 also keeps a trial bit whose band runs slightly below 32 times
the reference. The search takes 6 trials of 70 cycles (5.4 µs) and ends on the
highest code whose count reached 128, whose band at VMID can lie slightly
below 5.0 GHz.

Acquisition releases PRESET and DRST and leaves the helper alone in the
fallback setting with the dead zone off. Every 32 cycles (64 reference
cycles) the logic reads the count and the synchronised flag. A read whose
count is exactly 64 moves the logic to the narrow dead zone, where it waits
for a read with a count of 64 and the flag clear since the previous read.
The flag is cleared with DZCLR on entry and after every read that found it
set. The handover then enables the SSCP, selects the wide dead zone and the
sampling R1 in one edge, with VTUNE left where the helper put it.

LOCK is asserted after 4 reads in a row (256 reference cycles) with a count
of 64 and no wide dead-zone flag. HI or LO may be asserted at handover and at
lock. Drift tracking runs from the handover on.

The sequencer states are listed below with their analog settings.

.. list-table::
   :header-rows: 1
   :widths: 8 14 8 8 8 8 8 8 8 22

   * - State
     - Name
     - PD
     - PRESET
     - FB
     - EN
     - DZEN
     - DZWIDE
     - DRST
     - Leaves on
   * - 0
     - OFF
     - 1
     - 1
     - 1
     - 0
     - 0
     - 0
     - 1
     - POWER_DOWN clear
   * - 1
     - BIAS
     - 0
     - 1
     - 1
     - 0
     - 0
     - 0
     - 1
     - 79 cycles
   * - 2
     - SEARCH
     - 0
     - 1
     - 1
     - 0
     - 0
     - 0
     - trial
     - 6 trials
   * - 3
     - ACQUIRE
     - 0
     - 0
     - 1
     - 0
     - 0
     - 0
     - 0
     - count of 64, or 8 µs
   * - 4
     - QUALIFY
     - 0
     - 0
     - 1
     - 0
     - 1
     - 0
     - 0
     - quiet read, or 8 µs
   * - 5
     - TRACK
     - 0
     - 0
     - 0
     - 1
     - 1
     - 1
     - 0
     - 4 bad reads, mode change, both banks spent
   * - 6
     - FAIL
     - 0
     - 0
     - 1
     - 0
     - 0
     - 0
     - 0
     - POWER_DOWN or reset

4.2 Drift tracking
~~~~~~~~~~~~~~~~~~

Drift tracking steps the fine code by one unit when HI or LO has been
asserted for 16 cycles, with at least 40 cycles (0.512 µs) between steps.
The pacing count starts at the handover.

HI means VTUNE sits above the window. The varactor raises the frequency with
VTUNE, so at mid VTUNE the oscillator runs slow. A fine unit is a switched
capacitor, so a unit taken out raises the frequency and lets the loop bring
VTUNE down. HI therefore lowers the fine code by one and LO raises it by one.

A step that is due with the fine code at its end carries into the coarse
bank. Under HI at fine code 0 the coarse code falls by one and the fine code
goes to CARRY - 1. Under LO at fine code 63 the coarse code rises by one and
the fine code goes to 64 - CARRY. Both codes change in the same edge, and the
net step is CARRY - 1 fine units against one coarse step, about one unit in
the wanted direction. A carry counts as a step for the pacing. The fine code
lands CARRY - 1 units from the end it left, so a drift that turns back does
not carry again until the fine range has been crossed. A CARRY of 0 acts
as 1.

The ratio of the coarse step to the fine unit is listed below for the binary
coarse bank that the thermometer bank replaced, from the band runs and the
fine-step runs of the ``vco`` bench (schematic); the thermometer bank's
figures follow the table. The fine unit at each code is the measured one
scaled by the cube of the band's frequency. The codes are those that the ramps
of the ``model`` bench visited at tt and ff_cold, and those within 12 of the
band nearest 5.0 GHz at ss_hot, where the model bench runs no ramp. The last
column is the net step of a carry with CARRY at 9.

.. list-table::
   :header-rows: 1
   :widths: 14 14 10 16 16 30

   * - Corner
     - Codes
     - Median
     - Least
     - Most
     - Net carry step
   * - tt
     - 19 to 28
     - 8.6
     - 8.25 (23 to 24)
     - 8.79
     - 0.25 to 0.79 units, 0.42 to 1.35 MHz
   * - ss_hot
     - 0 to 22
     - 8.5
     - 5.90 (15 to 16)
     - 9.54
     - -2.10 to 1.54 units, -4.14 to 3.54 MHz
   * - ff_cold
     - 29 to 43
     - 9.7
     - 9.53
     - 12.76 (31 to 32)
     - 1.53 to 4.76 units, 1.93 to 6.38 MHz

The model's fits give 8.64 at tt and 9.59 at ff_cold, so CARRY is a
register, and its reset value of 9 lies between the two. A negative net step
goes the wrong way and is taken back by the next fine steps. The binary
coarse bank's major carries (codes 15 to 16, 31 to 32 and 47 to 48) differed
from the other steps by up to 4.7 units at ss_hot and 3.0 units at ff_cold.
In the model at ff_cold a net step of 2.26 units (2.8 MHz) gave a peak phase
error of 79.5 ps and 2.59 units (3.2 MHz) slipped, so the larger of those
carries lay beyond what the loop absorbs (Design failures, section 11). Every
step of the thermometer bank switches one equal unit, so no carry lands on a
major transition. On the thermometer bank the ``bank_carry`` bench (held
probes of the oscillator alone, schematic, sign-off run of commit bfe3c12)
reads a coarse step of 9 fine units, rounded, at tt, ss_hot and ff_cold
alike, at coarse codes 23, 9 and 42, and carries with CARRY at 9 net
-0.68 and +0.68 units at tt, -0.89 and +1.31 at ss_hot and -1.14 and +1.18
at ff_cold, up and down, against an ideal -1 and +1
(``doc/bank_steps.rst``).
Software may write CARRY from a characterisation of the part.

4.3 Special cases
~~~~~~~~~~~~~~~~~

The sequencer leaves its path as listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Event
     - Action
   * - 4 bad reads in a row in TRACK (count not 64, or the wide flag set)
     - LOCK is cleared, LOL is set if LOCK was asserted, and acquisition
       restarts from ACQUIRE with the codes in use.
   * - ACQUIRE and QUALIFY together last 625 cycles (8 µs)
     - Band search runs once more. If the rerun has already been used since
       the last lock, CAL_FAIL is set and the logic goes to FAIL.
   * - HI or LO is due for a step with both codes at the end it points to
       (fine 0 and coarse 0 under HI, fine 63 and coarse 63 under LO)
     - CAL_FAIL is set, LOCK is cleared and the logic goes to FAIL.
   * - Fine and coarse codes both at 0 or both at 63
     - DRIFT_LIMIT reads 1. It follows the codes and is not sticky.
   * - WARM set at the end of the bias wait
     - The stored codes are loaded and band search is skipped. The helper
       still acquires and the narrow dead zone must stay quiet before the
       SSCP is enabled.
   * - FALLBACK set at handover
     - The helper keeps the loop alone as a charge-pump PLL with the dead
       zone off and FB on. Lock reads ignore the flag. Drift tracking still
       runs.
   * - FALLBACK changed in TRACK
     - LOCK is cleared without LOL and acquisition restarts.
   * - POWER_DOWN set
     - The logic goes to OFF and clears LOCK and CAL_FAIL. The codes in use
       are kept and can be read back.

In FAIL the helper keeps the fallback setting with the dead zone off, so the
output stays near its band, and LOCK stays low.

5. Verification
---------------

5.1 Logic bench
~~~~~~~~~~~~~~~

The ``logic`` bench (``python3 -m esspel.logic_bench``) closes the logic
around the behavioural loop model in ngspice. The logic runs in Icarus
through d_cosim inside a host (``model/cosim_host.sv``), which writes the
registers of each case after reset (CARRY with the ratio of the coarse step
to the fine unit of the case's bank law, rounded, 6 at the design centre), reads STATUS, COARSE, FINE and STATE
every 64 cycles, and records every output change. The plant takes its coarse
and fine codes from the number of set lines on C and F. It also records every
count read of the sequencer with the instant at which the synchroniser's
first flop took it (two logic edges before the read), the count, the window
difference and the synchronised flag, and every rising REF and DIV edge at
the logic's ports. The plant is the model's excess-phase oscillator, whose
capacitance node carries the bank offset of the codes, with a reset divider,
a PFD of XSPICE flip-flops, the dead zone with its latched flag, the two
pumps, the filter with R1 switched by FB and the preset switch, and window
comparators with 10 mV of hysteresis on a 20 ns RC copy of VTUNE. The model
runs from its design centre (``model/design_centre.json``), which gives the
bank law (coarse step and fine unit in fF, and the centre codes at which the
tank runs at 5.0 GHz with VTUNE at 0.9 V), the detector's measured charge
table and the temperature fit.

The cases run two at a time, longest first. Each prints one line with its
verdict and the names of its failed checks, in the order of the table below,
and the bench ends with ``reset_unknowns`` and ``failures``. A run may take
40 000 time points for each simulated microsecond, about twice what a settled
run takes. A run that spends them stops there, and its case cannot run. A
case that cannot run counts as a failure, and the bench then exits non-zero.

The cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - Case
     - Plant and settings
     - Checks
   * - cold_start
     - Design centre
     - Lock within 20 µs, narrow zone before the SSCP, sampling settings at
       lock, lock held, phase within 5 ps, VTUNE in the window, codes read
       back, no CAL_FAIL
   * - half_step
     - Bands offset by half a coarse step (R1)
     - Lock within 20 µs, phase within 5 ps, VTUNE within 0.35 to 1.45 V,
       no CAL_FAIL
   * - residual
     - 7 fF coarse steps, and the search ends 18 MHz fast (R11)
     - VTUNE outside the window at handover, lock within 20 µs, steps up at
       their pacing, VTUNE back in the window, no CAL_FAIL
   * - warm_start
     - Stored centre codes (R13)
     - No band search, QUALIFY passed before the SSCP, lock within 10 µs
   * - cal_fail
     - Tank 250 fF heavy
     - Two band searches, CAL_FAIL set, LOCK never asserted
   * - relock
     - Warm start, then the tank 20 fF heavier at 7.5 µs
     - LOL set and held until read, band search rerun after the helper
       fails, relock, no CAL_FAIL
   * - drift_both
     - Warm start, +6 fF at 7.5 to 8.5 µs, -12 fF at 11 to 13 µs
     - Steps down on HI and up on LO, 16 cycles of persistence, at least
       1 µs apart, lock held, VTUNE back in the window
   * - carry_down
     - Warm start at the centre coarse code and fine code 1, tank 9 fF
       heavier than those codes need
     - A step to fine code 0, a carry to the coarse code below with fine
       code CARRY - 1, steps down after it, each at its pacing after
       persistence, lock held, no DRIFT_LIMIT or CAL_FAIL, VTUNE back in the
       window, codes read back
   * - carry_up
     - As carry_down at fine code 62 with the tank 9 fF lighter
     - A step to fine code 63, a carry to the coarse code above with fine
       code 64 - CARRY, steps up after it, and the checks of carry_down
   * - drift_limit
     - Warm start at coarse code 0 and fine code 1, tank 5.5 fF heavier than
       those codes need
     - One step to fine code 0, both codes 0, DRIFT_LIMIT set, lock held, no
       CAL_FAIL
   * - banks_exhausted
     - As drift_limit with 9 fF (R11)
     - Both codes 0, CAL_FAIL set, LOCK released
   * - fallback
     - Warm start with FALLBACK, +6 fF at 7.5 to 8.5 µs
     - Lock with EN and DZEN low and FB high throughout, a step down, lock
       held
   * - divided_edge
     - Warm start. From 7 µs the DIV input of the logic alone is delayed
       from 0 to 6.0 ns in 16 steps of 0.4 ns, 132 reference periods each.
       In each step one divided edge at the PFD moves 0.7 ns late or early
       in turn, so the wide dead zone passes a single pulse of about 0.1 ns
       (R6)
     - Lock within 10 µs and held, no CAL_FAIL, reads in lock before the
       sweep at least half a period less the wide dead zone from a divided
       edge, every count read equal to the DIV edges since the release and
       every window their difference, every flag read equal to the latched
       flag at its sampling instant, no flag cleared before a read returned
       it (except at entry to QUALIFY and at the handover), a flag returned
       in TRACK for every step, and no stretch of the reference period wider
       than 0.5 ns without a settled window

An edge within 0.5 ps of a sampling instant may count on either side of it.
The settled phase of a window is the median phase of its DIV edges after the
rising REF edge, and a window counts when at most two edges lie more than
0.15 ns from it. Note that the window in which the swept edge crosses the
sampling instant holds one DIV edge fewer, and the count returns exactly
that.

The results are listed below. They come from ``signoff sim
signoff/esspel.toml logic --corner tt`` on the model at its design centre
(bench logic, tt, model, this change), which took 2 min 51 s of wall time
and 4 min 18 s of CPU time with two cases side by side on a shared machine.
Times are from the release of RST_N.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Case
     - Result
     - Figures
   * - cold_start
     - pass
     - lock at 11.3 µs, coarse code 32, VTUNE 0.900 V
   * - half_step
     - pass
     - lock at 11.3 µs, coarse code 31, VTUNE 0.767 V
   * - residual
     - pass
     - lock at 10.5 µs, 2 steps up, VTUNE 0.683 V
   * - warm_start
     - pass
     - lock at 5.96 µs
   * - cal_fail
     - pass
     - CAL_FAIL read at 28 µs after 2 band searches
   * - relock
     - pass
     - LOL at 8.89 µs, relock at 27.2 µs on coarse code 28
   * - drift_both
     - pass
     - 2 steps down, 4 steps up, 0.512 µs at the closest
   * - carry_down
     - pass
     - 5 changes with 1 carry at 7.85 µs, coarse code 31 and fine code 2 at
       the end, 19.5 ps peak phase error after the carry, VTUNE 1.12 V
   * - carry_up
     - pass
     - 5 changes with 1 carry at 6.21 µs, coarse code 33 and fine code 61 at
       the end, 19.6 ps peak phase error after the carry, VTUNE 0.68 V
   * - drift_limit
     - pass
     - both codes 0, VTUNE 1.13 V
   * - banks_exhausted
     - pass
     - CAL_FAIL read at 8.38 µs, VTUNE 1.30 V
   * - fallback
     - pass
     - lock at 5.96 µs, fine code 29
   * - divided_edge
     - pass
     - reads 3.19 ns from a locked edge, 49 reads and 38 windows exact,
       24 settled windows, 0.422 ns widest gap, 16 flags returned in TRACK

The bench printed ``failures = 0`` and ``reset_unknowns = 0``.

5.2 Reset test
~~~~~~~~~~~~~~

The reset test (``tests/logic/reset_test.sv``, Icarus) drives every input
unknown, asserts RST_N, gives the inputs values, releases RST_N and samples
every output bit on each REF edge for 3000 logic cycles. It runs once cold
and once through the warm start. DIV runs at exactly the reference rate, so
both runs reach lock. The count of output bits ever unknown after release is
printed as ``reset_unknowns``.

5.3 Planted fault
~~~~~~~~~~~~~~~~~

``tests/faults/drift_direction.patch`` reverses the drift direction in
``drift_tracker``. It must fail the logic_bench row. On a patched copy the
bench (bench logic, tt, model, this change) ran every case, printed
``failures = 26``, from the cases residual, drift_both, carry_down,
carry_up, drift_limit, banks_exhausted and fallback, and took 3 min 31 s of
wall time with two cases side by side on a shared machine.

5.4 Use from the model bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``esspel.cosim.run(parameters, scenario, folder)`` runs one case and returns
its records as arrays on a uniform time grid, with the count reads and the
clock edges at their own instants. The scenario sets the stop time, the
warm-start codes, the CARRY value (the reset value when it is not given),
the fallback bit, a mode change, a bank offset, a drift of
the bank offset in fF against time, a temperature ramp in degrees C against
time, a step of the divider delay in ns against time, a skew of the logic's
DIV in ns against time, and a current kick into VTUNE. A run that spends its
time points raises an error.
