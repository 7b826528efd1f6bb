Metal1 area on short source and drain strips
============================================

The first drawing of the core failed M1.d (minimum Metal1 area, 0.09 um2) on the eight source and drain strips of the 0.3 um NMOS in the track-and-hold decode. The kit's PCell draws each strip 0.16 um wide and as tall as the device, so a 0.3 um strip with its Via1 pad covers only about 0.06 um2.

The Via1 pad on a strip shorter than 0.5 um is now drawn 0.45 um tall, reaching past the end of the diffusion. The core then passed the kit's DRC deck with no violation.
