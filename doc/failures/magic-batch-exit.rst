Magic batch run that failed with status 0
=========================================

A layout script that stops on a Tcl error in Magic's batch mode
(``magic -dnull -noconsole``) prints the error, reads the end of its input
and exits with status 0. make would then go on with the GDS of an earlier
run, or with none, and the first sign would come later from DRC or LVS.

Every leaf script now runs its body through ``draw::run``, which catches any
error and leaves Magic with status 1. The make rule deletes the target before
Magic starts and fails when no GDS was written. The generator's own checks
only warn when they clamp a size, so ``draw::device`` turns a changed w or l
into an error as well.
