C1 plates clamped to 30 um by the generator
===========================================

C1 is built from 74.1 x 74.1 um cap_cmim plates of 8.29 pF. Magic's
cap_cmim defaults set wmax and lmax to 30 um, and its parameter check cuts a
larger plate down to 30 x 30 um (1.37 pF) with only a warning on stderr.
DRC would pass such a layout, and only LVS's size check would show the
missing capacitance.

The script passes ``wmax 75 lmax 75``, which follows the deck's largest MIM
device (MIM.g, 5625 um2), and ``draw::device`` stops the run when the
generator changes a requested w or l.
