"""The independent check of the committed Liberty files (`make libcheck`, `python -m
obpcell.flows.libcheck BUILD`): its own ngspice benches on the extracted R+C netlists and the kit's
model files, its own waveform processing, Liberty reader and verdicts; it imports nothing of the
characterisation or of the cell descriptions (tests/test_libcheck.py enforces it).

  lib_read.py  the Liberty reader: groups, tables by variable name, interpolation, boolean grammar
  deck.py      the decks: the kit's continuous models, copies on their own VPWR and VPB, PWL ramps
  waves.py     crossings, slews, integrals, extremes and settling of the written time points
  plan.py      what is simulated: walks, clock cycles, pin toggles, constraint probes, leakage holds
  simulate.py  the worker pool, the reruns, the measurement of every event and probe
  judge.py     the verdicts: every entry of the Liberty against the measured events
  report.py    build/reports/liberty_check.{md,json}
  plant.py     the planted copies of the Liberty files
  run.py       the whole run, with its cache under build/libcheck
"""
