.subckt core bl blb wl pre res psg bst sae sap we din pd dout vblp vdd vss
* the drawn sense core: critical cell on bl (plate at vss), bctp, latch and column write
xcell bl wl vss vss cell1t1c
xbctp bl blb sa sab pre res psg bst vblp vdd vss bctp
xsa bl blb sa sab sae sap we din pd dout vdd vss sa
.ends core
