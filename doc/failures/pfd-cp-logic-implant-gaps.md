# pfd_cp_logic: implant gaps beside the kit cells

## Symptom

The first drawing of `pfd_cp_logic` was clean in Magic's full rules and matched its schematic, but the kit's KLayout deck (`sky130A_mr.drc`) reported 11 `nsdm.1` and `psdm.1` errors. Each was a 0.23 um gap between the implant of a drawn delay stage, splitter or driver and the implant of the kit cell or tap cell beside it.

## Cause

The kit cells carry implant that reaches their cell edge. The drawn cells kept their diffusion 0.355 um from the edge, so the implant that Magic generates around it stopped 0.23 um short, under the 0.38 um minimum space. Magic only checks the implants it generates itself, so it did not see the gap. Implant mask hints across each drawn cell were tried first, but Magic wrote only the first hint rectangle of `NSDM` in the full cell (all of `PSDM`), so the gaps came back once the cells moved.

## Fix

The drawn cells were widened (2.30 um for the delay stages and drivers, 4.14 um for the splitter) so that their diffusion sits at least 0.505 um from the cell edge and their implant at least 0.38 um from any neighbour's. The KLayout deck and Magic both report no errors since (development runs, 2026-12-21).
