* core: the drawn sense core of taygeta-sense: the critical cell on BL, the BCTP, the latch
* and column write. SA/SAB are the core's nets sa and sab.
.subckt core bl blb wl pre res psg bst sae sap we din pd dout vblp vdd vss
* critical cell on BL, plate at VSS
xcell bl wl vss vss cell1t1c
xbctp bl blb sa sab pre res psg bst vblp vdd vss bctp
xsa bl blb sa sab sae sap we din pd dout vdd vss sa
.ends core
