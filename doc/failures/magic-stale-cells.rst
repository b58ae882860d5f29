GDS write refused over a stale top cell
=======================================

A trial run of the generators ended with "Timestamp mismatches found in
these cells" and "Failure to read entire subtree of the cell", and the GDS
was cut short. An earlier trial had saved the top cell as a .mag in the
working folder. The generated device cells live only in memory and were not
saved with it, so the next run loaded the old top cell from disk, found its
subcells missing or different, and could not write them.

The layout scripts never save .mag files, and make runs Magic in a folder of
its own under ``build/layout/``, so every run draws the top cell afresh.
