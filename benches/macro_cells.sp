* sissyncpump and its blocks, for decks run by hand
.include ../cells/sissyncpump.spice
.include ../cells/pfd.spice
.include ../cells/detff.spice
.include ../cells/cp.spice
.include ../cells/trimdac.spice
.include ../cells/bias.spice
.include ../cells/ota.spice
