Sign-off
========

Three configurations of ``signoff`` judge the project, the drawn core alone, the drawn mixer alone
and the whole circuit.

.. list-table::
   :header-rows: 1
   :widths: 25 10 65

   * - Configuration
     - Kind
     - What it judges
   * - ``signoff/lnta_core.toml``
     - analog
     - DRC, LVS and extraction of the drawn core, the row ``ea_gain`` on the core alone at tt,
       ss_cold and ff_cold, and the planted layout fault
   * - ``signoff/mixer_4ph.toml``
     - analog
     - DRC, LVS and extraction of the drawn mixer, the row ``switch_ron`` on the mixer alone at
       tt, ss_cold and ff_cold (``benches/mixer_ron.sp``, at most 15 ohm), and the planted layout
       fault
   * - ``signoff/tarpon.toml``
     - models
     - Every locked row of ``signoff/tarpon.limits.toml`` (a copy of the locked limits) and the
       project's own rows on the whole circuit at every corner, and the two planted circuit faults

Python environment
------------------

The measurement scripts, the model's bench and the tests run in a virtual environment,
``build/venv``, which make creates on demand with ``python3 -m venv`` and fills with NumPy and
pytest from the package index (``make venv``). The Makefile puts ``build/venv/bin`` first on
``PATH``, so the post scripts and commands that signoff starts as ``python3 ...`` from the
project's root run in it too. A distribution's own ``python3`` (``/usr/bin/python3`` on Debian)
refuses pip installs under PEP 668, so nothing is installed into it. On Debian,
``python3 -m venv`` needs the package python3-venv, which ``.ci/run`` installs where it is
missing. ``make clean`` removes the environment with the rest of ``build/``.

Make targets
------------

``make test`` runs the tests of the measurement and layout scripts, draws and extracts the core
and the mixer, and then runs ``signoff run`` on the three configurations, whole, the drawn blocks
first. ``make sim`` runs the typical
benches as one job a bench on every core and ends with their table. On a clean clone with 8
cores it took 5.3 minutes of wall time and 14.5 minutes of CPU, layout and extraction included.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Target
     - Runs
     - Committed result
   * - ``make venv``
     - The Python environment ``build/venv`` with NumPy and pytest, made by every target that
       needs it
     - none
   * - ``make unit``
     - ``python3 -m pytest -q tests crossings`` in ``build/venv``
     - none
   * - ``make layout``, ``make mixer-layout``, ``make extract``
     - The GDS of the core and the mixer (the mixer's alone), and Magic's extractions with
       their fingers merged, under ``build/``
     - none
   * - ``make placement``
     - The centroids of halves A and B of the drawn array at each width code, and the centroid
       of each mixer switch, as ``tests/test_placement.py`` and
       ``tests/test_mixer_placement.py`` check them in CI
     - none
   * - ``make layout-png``
     - The pictures of both layouts
     - ``doc/lnta_core_layout.png``, ``doc/mixer_4ph_layout.png``
   * - ``make battery-wiring``
     - RC extractions of the core as drawn and at d0f9c34, and of the core as drawn under
       copies of the technology file with poly contacts, mcon and li cut in turn, outside CI
     - ``doc/records/battery_wiring.csv``
   * - ``make mixer-wiring``
     - One RC extraction of the mixer and the wire resistance from each output to each
       baseband pin through its switch, outside CI, about 20 s
     - ``doc/records/mixer_wiring.csv``
   * - ``make matched-nets``
     - Extracted capacitance of the matched nets
     - ``doc/records/matched_nets.csv``
   * - ``make step-check``
     - ``twotone`` at 4 ps and ``twotone_fine`` at 2 ps (with the LO without breakpoints) at
       every corner, outside CI
     - ``doc/records/step_check.csv``
   * - ``make klu-check``
     - Every transient bench with and without KLU at each corner where its rows are judged,
       outside CI, about 2 hours of CPU
     - ``doc/records/klu_check.csv``
   * - ``make crossings``
     - ``conv``, ``startup``, ``loop`` and ``biasloop`` at nine crossings, outside CI,
       44 minutes of CPU
     - ``doc/crossings.rst``
   * - ``make tone-spacing``
     - ``twotone_close`` and ``blocker`` at ss_hot, outside CI
     - Quoted in "Results of the CI run" and in the design review
   * - ``make records``
     - The model at every corner across the band, close in and against input power
       (configuration ``model/records.toml``), outside CI
     - ``doc/records/piip3_band.csv``, ``closein.csv``, ``intercept.csv``
   * - ``make closein-check``
     - The close-in two-tone on the transistors at tt with a 300 MHz LO
       (``benches/closein.sp``, configuration ``model/closein.toml``) beside the model at the
       same point, outside CI, now with two 10 us windows
     - ``doc/records/closein_check.csv``
   * - ``make records-signoff``
     - Copies the values and loop gains of the last ``make signoff`` into records
     - ``doc/records/signoff_values.csv``, ``lnta_core_values.csv``, ``loop_gain.csv``
   * - ``make datasheet-table``, ``make plots``
     - The datasheet's table and plots from the committed records. The plots also need
       matplotlib in ``build/venv``.
     - ``doc/datasheet_table.rst``, ``doc/plots/*.png``

Every committed record's first line names its generator, the commit of the sources that made it
and the command. The model's records and the close-in check were made before the core was
redrawn, and say so.

The step record (``make step-check``) reads the figures of each run from the log of its bench,
``spec/BENCH/CORNER/command.log`` for a command bench and ``spec/BENCH/CORNER/post.log`` for a
deck with a post script, as the bench's configuration gives it. A run whose log names an error
(a record that stops before the deck's ``record_end``, for example) or lacks a figure gives no
figure. Its corner then has no row, the record's first line names the run with the error read
from its log, and ``records.py step`` exits with an error. When no corner has both runs, the
record is left as it was.

Planted faults
--------------

The planted faults are patches applied by signoff to a copy of the project, each with a first
paragraph that says that it is a deliberate test bug. Both circuit faults aim at the short
``phases`` bench, which signoff reruns at every corner for each of them. The figures below are
from one ``signoff sim`` of ``phases`` at each corner on a patched copy of commit e05bd2a. In
the fault runs of ``signoff run signoff/tarpon.toml --only faults`` on the same commit, signoff
applied each patch itself and the fault's row failed at all five corners. That run was stopped
before its pass without the patches, which repeats the whole sign-off.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Fault
     - Patch
     - Caught by
   * - Both half-slices of A1 with their PMOS gate on half B's group 1 in the layout script
     - ``tests/faults/lnta_core_gate_half.patch``
     - LVS of ``lnta_core``
   * - LO1 and LO2 swapped at the mixer's instance in ``tarpon_lnta_loops``
     - ``tests/faults/lnta_lo_swap.patch``
     - Row ``mixer_phases`` (0 at every corner against at least 0.9, because phases 1 and 2
       reach each other's pins)
   * - The gates and LO strip of the mixer's column 1 (units 1A and 1B) on LO2 in the layout
       script
     - ``tests/faults/mixer_lo_phase_layout.patch``
     - LVS of ``mixer_4ph``
   * - Every NMOS coupling capacitor of ``lnta_input`` drawn at the size of its gate (5.87 um
       square, 70 fF)
     - ``tests/faults/lnta_input_coupling.patch``
     - Row ``input_transfer_n`` (0.37 to 0.44 V/V across the corners against at least 0.8)
