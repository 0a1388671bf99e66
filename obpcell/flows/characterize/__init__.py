"""Characterisation in numbered stages: ngspice benches on the R+C netlists, Liberty, OpenSTA, re-simulation, kit comparison; DC checks of ties, fills and decap."""
