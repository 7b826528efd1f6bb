Buried layer generated under wide pmos rows
===========================================

The kit's DRC deck generates an nBuLay from every NWell, shrunk by 1.5 um and grown back by 0.5 um, and joins it with the nBuLay that the ntap1 PCell draws. With the 4 um second-stage and 6 um track-gate pmos drawn as single fingers, the NWell over these rows was more than 3 um tall, and the generated layer left slivers narrower than 1 um beside each row-end tie: 8 violations of NBL.a (signoff run of signoff/core.toml, only drc).

Every pmos in these rows is now drawn with fingers of 2 um or less (the second stage and the latch pmos with two, the track gates with four, and their nmos alike), so the NWell stays under 3 um tall and no layer is generated. The core then passed DRC with no violation.
