Offset trim
===========

The trim DAC steers 31 unit currents between the two legs of the first-stage load. At DC
the amplifier is a unity follower through the pseudo-resistor, so OUT rests on VREF plus
the offset of the selected code. OUT rises with the code by about 0.78 mV a step, and the
die's own offset sits at code 16 (10000), which is also the reset value of the trim
register. The tester holds IN at the reference, reads OUT and searches for the code that
brings OUT closest to VREF.

The procedure is ``orgel_trim::trim`` in the Tcl package ``orgel_trim`` (``tcl/orgel_trim``).
It talks to the hardware only through a reader command, so the same code runs on the
tester's meter and in ngspice.

Procedure
---------

- IN is held at the reference, and the power-up wait passes once.
- The five bits are searched MSB first, starting from 10000. Each trial code is applied,
  the settling wait passes and OUT is read. A bit is kept when OUT is below VREF.
- Each time a code is read, the procedure takes ``-readings`` readings one after the
  other and uses their mean. One reading is the default.
- The found code is read, then its lower and its upper neighbour. Neighbours are
  clamped to 0 and 31 and never wrap in the 5-bit word, so an end code has one neighbour.
- The code whose reading is closest to VREF is kept. Equal distances go to the lower code
  whatever the order in which the two were read.
- The kept code is applied and read once more. The residual is that reading minus VREF,
  and a residual above one step fails the procedure.

A trim visits nine codes, or eight at an end code. After a code change OUT jumps and
settles with R C2, so the tester waits six R C2 before the first reading at each code. The
further readings at that code follow without another wait, because OUT has already
settled. After power-up OUT settles more slowly, because about 1 pC must pass through the
saturated pseudo-resistor.
The power-up bench measures 22 us to 147 us from the start of the VDD ramp until OUT stays
within 1 mV (worst at ss_1v14_0c, on the extracted core, CI run of commit 249179c), so the
procedure waits its power-up time of 1 ms once before its first reading, more than six
times the worst figure. In ngspice each reading is an operating point and both waits are
zero.

Storage of the code
-------------------

The code lives only in the trim register's flip-flops, and every reset sets them to 10000.
The chip must store the code returned for each die in non-volatile memory and load it into
the register after every reset. A die whose code is not loaded runs untrimmed.

Reader protocol
---------------

The reader is a command prefix. The procedure calls it with one of these methods.

========================  ==================================================  ===============
Call                      Action                                              Returns
========================  ==================================================  ===============
``{*}$reader hold``       hold IN at the reference                            ignored
``{*}$reader apply N``    load code N (0 to 31) into the trim register        ignored
``{*}$reader read``       read V(OUT) against ground                          volts, a number
========================  ==================================================  ===============

A reader that cannot do what it is asked must raise a Tcl error. It must never return a
placeholder value.

Every call must return within the time-out (``-timeout``), or the procedure fails. Tcl
cannot stop a command that runs in the caller's own interpreter, so how a late call ends
depends on where the reader runs:

- A reader passed as an alias into a child interpreter
  (``interp alias {} meter $child meter::call``) runs under a time limit on that
  interpreter. The limit stops a ``vwait``, an ``after`` sleep or a loop in the child at
  the time-out, and the child cannot catch it. A tester's meter driver should be loaded
  this way.
- Any other reader is called directly, and an answer or an error that comes after the
  time-out is refused. Such a reader must keep a time-out of its own, no longer than the
  procedure's, as the ngspice reader does.

Neither way can stop a blocking read on a channel inside C code, so a meter driver must
read its channel without blocking or through the event loop.

Options
-------

=============  ========  ==========================================================
Option         Default   Meaning
=============  ========  ==========================================================
``-vref``      0.45      reference voltage, V
``-vss``       0.0       lowest valid reading, V
``-vdd``       1.2       highest valid reading, V
``-step``      0.0008    largest verified residual, V (the largest allowed step)
``-settle``    0.0       wait after each code change, s (six R C2 on a tester)
``-powerup``   0.001     wait after ``hold`` and before the first code, s
``-timeout``   5.0       longest time that one reader call may take, s
``-readings``  1         readings averaged at each code, a positive whole number
=============  ========  ==========================================================

Result
------

The procedure returns a dict.

=============  ==============================================================
Key            Value
=============  ==============================================================
``code``       kept code, 0 to 31
``bits``       the same code as five bits, T4 first (``01101``)
``residual``   verified reading minus VREF, V
``untrimmed``  first reading (code 10000) minus VREF, V
``readings``   the reading at every code in the order visited, as a list of code
               and volts pairs (each the mean of ``-readings`` readings)
=============  ==============================================================

On success the kept code is left applied.

Errors
------

Every failure applies mid-scale (10000) back before it raises, so a half-searched code is
never left in the register as if it were a result. The message says that the die is left
untrimmed at mid-scale. When mid-scale cannot be applied either, the message says that the
register holds an unknown code and ``RESTORE_FAILED`` is appended to the error code.

==================================  ==============================================================
Error code                          Cause
==================================  ==============================================================
``ORGEL_TRIM USAGE``                an unknown option, an option that is not a number, VREF
                                    outside the supply bounds, a step or a time-out that is not
                                    positive, a negative wait or a ``-readings`` count that is
                                    not a positive whole number (raised before the reader is
                                    called)
``ORGEL_TRIM READING code raw``     a reading that is empty, is not one finite decimal number
                                    (nan, inf, hex, a unit or two values) or lies outside
                                    ``-vss`` to ``-vdd``
``ORGEL_TRIM READER message``       the reader raised an error on hold, apply or read
``ORGEL_TRIM TIMEOUT call code s``  hold, apply or read did not return within ``-timeout``
                                    seconds (``call`` is the method, ``code`` is empty for hold)
``ORGEL_TRIM VERIFY result``        the verified residual is above ``-step``, for example an
                                    offset beyond the DAC's range, which ends at code 0 or 31
==================================  ==============================================================

Every one of the averaged readings is checked on its own. One garbled, out-of-supply or
late reading among them fails the trim with the same error and message as a single reading
would, and the readings at that code stop there.

The VERIFY error code carries the result dict, so the tester can log the end code of a die
that is out of range. A time-out reads, for example, "no reading at code 01100 within the
5 s time-out". Mid-scale is applied back with the same time-out, so a meter that stops
answering altogether ends the procedure within two time-outs.

Averaging on a noisy meter
--------------------------

Each decision of the search and the verification compares one reading with VREF, with a
margin of a fraction of a step. The noise of the tester's meter therefore counts directly
against the 0.8 mV verification limit, and it also lets some dice pass whose true residual
is above one step. Averaging N readings divides independent meter noise by the square
root of N. Slow drift of the meter is not reduced.

Averaging adds readings but no settling waits. A trim takes the power-up wait, nine code
changes each followed by one settling wait, and 9 N readings, so N = 16 takes 144 readings
instead of nine.

We modelled a die as an offset drawn within 11 mV and 31 DAC units of 0.78 mV with a
unit mismatch of 1.1 %, read through a meter that adds Gaussian noise to every reading
(test ``noise-population``, dice with seeds 1 to 200). A die escapes when it passes with
its true level at the kept code more than one step from VREF.

==============  ========  ==============  =============
Reading noise   Readings  Failed verify   Escaped
==============  ========  ==============  =============
0.1 mV          1         0               0
0.4 mV          1         28              3
0.4 mV          16        0               0
==============  ========  ==============  =============

A one-off run of the same model over dice 1 to 2000 at 0.4 mV failed 326 dice with one
reading, 21 with 4, 2 with 8 and none with 16 or 32 readings. The two failures at 8
readings are dice whose closest code lies about 0.35 mV from VREF, where a mean with
0.14 mV of noise still crosses the limit now and then.

For a meter with 0.4 mV of noise we recommend ``-readings 16``, which brings the noise of
each mean down to 0.1 mV. A quieter or noisier meter should be given the count that gives
about 0.1 mV, that is (sigma / 0.1 mV) squared readings. The CI bench in ngspice keeps the
default of one reading, because an operating point has no noise.

ngspice reader
--------------

``orgel_trim::ngspice::start DECK ?options?`` (package ``orgel_trim::ngspice``) starts one
ngspice 45 in pipe mode (``ngspice -p``) on a deck and returns a reader for the procedure.
``apply`` changes the code with ``alter`` on the five bit sources, and ``read`` runs ``op``
and prints the chosen node. The process lives until ``close``, so a whole search runs on
one parse of the deck. ngspice gives the same operating point again for the same code,
temperature and supply, so ``read`` answers a code that was read since the last
``temperature``, ``send`` or ``hold`` from that reading, without a new ``op`` (test
``reader-memo``). A search then runs about three operating points fewer.

=================  ===========================  ===================================================
Option             Default                      Meaning
=================  ===========================  ===================================================
``-bits``          ``vt4 vt3 vt2 vt1 vt0``      bit sources, MSB first
``-high``          1.2                          level of a bit at 1, V
``-node``          ``v(out)``                   vector printed by ``read``
``-temp``          none                         temperature set with ``option temp`` at start, C
``-directory``     current folder               where ngspice runs and finds its ``.spiceinit``
``-log``           none                         file that receives the whole transcript
``-hold``          none                         control commands that ``hold`` sends
``-program``       ``ngspice``                  the simulator
``-timeout``       60                           longest wait for one answer, s
=================  ===========================  ===================================================

Besides the protocol, the reader answers ``fresh`` (a reading from a new ``op``, whatever
was read before), ``temperature T`` (``option temp=T``, checked at the next ``op``),
``reported`` (the temperature of the last ``op``), ``send COMMAND`` and ``close``.

In pipe mode ngspice echoes each command as ``ngspice N -> command`` and prints no other
prompt. The reader follows every group of commands with ``echo`` of a numbered mark and
reads until the mark comes back. Warnings such as a missing vector go to stderr, so stderr
is merged into the same pipe, and both are line-buffered with ``stdbuf`` to keep a message
from landing inside a printed number.

The pipe is read without blocking, through the event loop, against ``-timeout``. When
ngspice ends, the reader raises "ngspice ended while answering" at once. When it stops
answering, the reader kills the process by its id at the time-out and raises "ngspice did
not answer ... and was stopped". Either way every later call raises, so the procedure
cannot apply mid-scale back and reports ``RESTORE_FAILED``.

Any answer line that reports an error raises a Tcl error and never gives a number. The
reader looks for ``error``, ``fatal``, ``timestep too small``, ``aborted``, ``iteration
limit``, ``Transient op started``, a vector that is not available, ``no such``,
an unknown subcircuit or model, a file that cannot be opened and an undefined parameter.
Note that a failed operating point falls back to a transient one and then reports
"Transient op finished successfully" (``tests/cases/reader_no_dc_path.sp``), so the reader
fails on the fallback itself. A singular-matrix warning alone is accepted, because gmin or
source stepping can still reach a true operating point after it. One mismatch sample of
the amplifier (seed 10) shows this in its search. Every ``op`` must report its
temperature, and it must be the one asked for. ``send`` refuses ``reset``, ``source``, ``setseed``, ``mc_source``,
``alterparam`` and ``remcirc``.

Mismatch draws in ngspice
~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's mismatch sections put agauss() on every MOS card. We checked with ngspice 45 and
``mos_tt_mismatch`` what keeps a die and what draws a new one.

- ``alter`` on a source, ``op`` and ``option temp`` keep the draw. One code reads the same
  to eleven digits before and after other codes and a visit to 85 C (test
  ``reader-same-die``).
- ``option temp=27`` in control mode over a deck written at 85 C reads exactly as the same
  deck written at 27 C, and ``op`` reports 27 C (test ``reader-temperature-override``). A
  second ``.temp`` card after the first also wins, but the bench does not rely on card
  order.
- Two processes with the same ``.option seed`` simulate the same die, and another seed
  gives another die (tests ``reader-same-seed`` and ``reader-mismatch-acts``).
- Without ``.option seed`` every process draws its own die (test ``bench-no-seed``).
- In a one-off run on a deck of two NMOS with resistive loads, ``reset``, ``alterparam``
  followed by ``reset``, and ``source`` of the same deck all gave the same die. The design
  review of the plan (R4) expected a new die at every reset. The reader still refuses
  these commands, since nothing in ngspice or the kit promises this behaviour, and the
  bench's re-read check would catch a new draw.

Trim bench
----------

``benches/trim.tcl`` is the command bench of the trim rows. signoff runs it from the
project root once for each corner, temperature and seed. It writes its deck from
``benches/trim_deck.sp`` into ``$SIGNOFF_DIR/trim.sp``. The deck includes the signoff
header, the leaf cells of ``$SIGNOFF_NETLIST``, ``spice/orgel_trim.spice``,
``spice/orgel_core.spice`` and the kit's standard cells. The testbench around
``xdut`` contains:

- VDD at ``{vdd}`` and 10 uA pushed into IBIAS
- VREF from 0.45 V through 1 kohm and IN from 0.45 V through 500 ohm
- 2 pF on OUT
- the code bits from plain sources through ``sg13g2_buf_1`` cells

The search runs in its own ngspice process, with ``option temp=27`` over the header's
temperature and ``alter vdd dc=1.2``. It passes zero for both waits and a time-out of
60 s, because an operating point can take seconds on a loaded machine. It then re-reads
code 10000 with ``fresh``, so that the re-read is a new operating point. The verification runs in
a second process on the same deck, at the row's temperature and supply. It reads the kept
code, then returns to 27 C and 1.2 V and re-reads code 10000. Either re-read that moves by
more than 10 uV from the first reading of the search means that the two processes did not
simulate the same die, and the bench fails.

======================  ======  ====================================================================
Figure                  Unit    Meaning
======================  ======  ====================================================================
``vos_untrimmed_mv``    mV      OUT minus 0.45 V at code 10000, 27 C and 1.2 V
``vos_trimmed_mv``      mV      OUT minus 0.45 V at the kept code, the row's temperature and supply
``code``                        kept code, 0 to 31
``reread_uv``           uV      larger move of the two re-reads of code 10000
======================  ======  ====================================================================

The bench exits with status 1 and one line on stderr when a variable or file is missing,
when ngspice reports an error, when the procedure fails (a garbled reading or a failed
verification at 27 C) or when a re-read moves by more than 10 uV. It prints figures only
after every check has passed. The run folder keeps ``trim.log`` (the readings and the
time taken), ``search.log`` and ``verify.log`` (the ngspice transcripts) and the deck.
Where signoff's start-up file is not in ``$SPICE_USERINIT_DIR``, the bench writes a
``.spiceinit`` of its own into the run folder with one thread and the kit's OSDI models.

``-levels LIST`` replaces the two hand-written levels. The tests use ``-levels {}`` with
``tests/cases/standin_orgel_trim.spice`` as the netlist. This stand-in is a five-transistor
follower built from kit devices, with a steered trim of about 0.78 mV a code.

One run (both processes) takes about 1.1 s on the stand-in. On the amplifier's schematic
at tt it took 4.5 s alone and 5 to 9 s with two runs in parallel. That design run started
the bench by hand with the six leaf cells netlisted by xschem and a header written as
signoff writes it, for seeds 1 to 20 at 0 and 85 C, and every re-read of code 10000 moved
by less than 0.1 uV.

Tests
-----

``tclsh tests/trim.test`` runs the trim tests alone, and ``tclsh tests/all.tcl`` runs every
test file. Both end with a line ``N passed, N failed`` and exit with status 1 on any
failure. A test skipped by a constraint counts as failed. The ngspice tests need ngspice and the kit under
``$PDK_ROOT`` (``/opt/pdk`` when unset), and they fail when either is missing. Each run
writes into its own ``build/trim/tests/runPID`` and removes it when every test passed.

- Known offsets from -11.5 to +12.2 mV give their exact codes and residuals.
- Offsets of +14 and -14 mV end at codes 0 and 31, never read a wrapped neighbour and fail
  verification.
- Ties are tested in both reading orders, with readings that are exact in binary, and so
  are near-ties that differ by 1 uV.
- Fourteen kinds of garbled reading, each in the search, among the neighbours and in the
  verification, fail with mid-scale applied. A silent or raising reader fails the same way.
- A meter in a child interpreter whose reading never comes (a ``vwait``, a sleep, a loop
  and a loop that catches errors) fails within the 0.3 s time-out of the test, with
  mid-scale applied. So does a code change that never ends. A meter that stops answering
  altogether ends the procedure within two time-outs. A reader in the test's own
  interpreter that answers late is refused.
- With ``-readings`` the calls are those of the default when the count is 1, and each code
  change is otherwise followed by that many reads and one settling wait. The kept reading
  is their mean, for readings that are 0.3 mV apart around the true level.
- A garbled reading, the third of eight at a code in the search, among the neighbours and
  in the verification, fails with the same error and message as one reading there. A late
  one fails with the time-out. Counts of 0, negative, fractional, hex, leading-zero or
  garbled are refused before the reader is called.
- A seeded die model (offset, 31 units with 1.1 % mismatch, Gaussian reading noise) is
  checked against the known outputs of its generator and the spread of its steps. With
  0.4 mV of noise its die 2 fails verification with one reading and trims with 16, and the
  population of 200 dice gives the counts in the table above.
- The power-up wait passes once, after ``hold`` and before the first code. A negative or
  garbled power-up time is refused before the reader is called.
- A stand-in program (``tests/cases/standin_ngspice.tcl``) answers the ngspice reader's
  commands. It trims a whole search, and when it ends or stops answering at the third
  ``op`` the procedure fails at once or at the reader's time-out, and a stopped
  process is gone.
- The ngspice reader keeps one die across its steps, honours the temperature override and
  raises on ngspice's errors.
- The bench gives one code and one untrimmed offset for a seed at 0 and at 85 C, prints
  figures that match direct readings of its deck, and fails without a seed or without
  orgel_trim.
