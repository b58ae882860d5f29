Model agreement at the negative input read the positive one
===========================================================

The first whole sign-off with the model benches gave no figure for
model_agree at vin_fs = -0.5 at any corner. The tran post script stopped
each of those runs, because the input pins in the deck sat at the values
for +0.5 FS while the condition asked for -0.5.

The agree bench composes the tran deck itself. It put the condition's
``.param vin_fs=-0.5`` ahead of the deck's own ``.param vin_fs=0.5``, as
signoff's deck runs seem to, but ngspice keeps the last definition of a
parameter, so the deck's default won. The post script's check of the
applied pins against the input wrapper is what caught it.

The composer now drops the deck's own definition of every condition
parameter (``runs::compose``, test runs-2.1). The three runs at -0.5 then
gave 0.036 %FS at tt, ss and ff (``signoff sim signoff/dialoop.toml agree
-j 3 --corner tt,ss,ff --at vin_fs=-0.5``).

The agree bench has since given up its own composer for the block
benches' ``blocks::compose``, which replaces the deck's one ``.param``
line of each condition in place and refuses a deck that defines it
twice (tests blocks-6.1 and blocks-6.5).
