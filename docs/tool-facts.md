# Tool facts met on the way

- `klayout.db.Region.sized(dx, dy)` with two integers reads the second as the sizing mode;
  anisotropic sizing needs `sized(dx, dy, 2)`.
- `sky130A_mr.drc` has no licon.11 (diff contact to gate); Magic and the FEOL lydrc do.
- Magic snaps off-grid input silently ("Input off lambda grid"); the wrapper refuses it.
- Magic's R+C extraction marks capacitors on floating nodes with `**FLOATING`, which ngspice reads as
  a parameter and stops on; the extraction wrapper drops the mark.
- netgen exits 0 and writes "has no elements and/or nodes ... not checked" for a cell without devices.
- Magic's R+C extraction of the whole library in one Magic run is not repeatable with address-space
  randomisation on (two runs differed in a capacitance's last digit and in the names of split nodes,
  which sorting does not undo); under `setarch <arch> -R` (util-linux) repeated runs are identical, so the
  extraction wrapper runs Magic that way and stops if `setarch` is missing.
- Even with randomisation off, Magic's heap layout follows the length of the paths and environment
  strings it stores: the library extracted from the working checkout and from a fresh clone in another folder gave
  different R+C netlists, and the regenerated Liberty differed from the committed one by up to 0.2 %
  (small-load transitions; a CI run failed on it). The wrapper now runs Magic in `/tmp/obpcell-magic-<digest>`
  with relative file names and a fixed environment; a test re-extracts from a longer folder with a
  larger environment and gets the sign-off's netlists byte for byte. The committed-Liberty check compares
  text and integers exactly and real numbers within 0.1 % (+0.01 % of the row's largest), for the last
  digits that another host's libm can move.
- The staging folder is keyed by the inputs' digest and locked, so two runs on the same inputs
  (pytest -n: both storage-loop faults of dfxtp_1 extract the unfaulted cell) take turns; the first
  one used to remove the folder with its lock, and the twin that had waited found no folder
  (`FileNotFoundError: .../obpcell-magic-<digest>/out`). The folder and its lock now stay, only what a
  run wrote is removed.
- ngspice's default `chgtol` (1e-14 C) exceeds the charge of femtofarad cell nodes, which disables its
  truncation-error step control; `.options chgtol=1e-19 trtol=0.5` brings it back.
