Dummy fingers on a drain in LVS
===============================

The first ota1 layout had dummies at the row ends that share the end drain,
with both diffusions on that drain and the gate off (on vss or vdd). LVS
found 14 nMOS in the layout against 9 in the schematic. signoff drops a dummy
only when its gate, source and drain are on one net; a finger with both
diffusions on outp and its gate on vss is a device to it, and so is every
such finger that Magic extracts.

Dummies next to a supply or a diode node are tied to that net at all three
terminals and drop out (vss and vdd dummies, and the one beside the bias
diode on ibias). Where a row has to end on a drain (the input pair, the loads,
the cross pair and the sinks, whose devices have odd finger groups or no
supply diffusion to end on), the dummies stay off and are listed in the
schematic as devices with both diffusions on that drain.
