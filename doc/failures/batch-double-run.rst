Transient ran twice in batch mode
=================================

The first tran deck had a .tran line and a .control section with `run`. In
batch mode ngspice executes the .control section and then the deck's own
analyses, so every transient ran twice and took about 5.5 minutes instead
of 2.7. Each deck whose .control section runs an analysis now ends that
section with `quit`.
