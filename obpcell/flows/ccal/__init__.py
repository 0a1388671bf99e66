"""The CCAL gate family's simulation: the 2N2P power-clock generator (pcg.py), the gate benches
(bench.py), energies and balance metrics (energy.py), planted faults (faults.py), the published
figures (published.py) and the staged run (run.py: `python -m obpcell.flows.ccal build`)."""
