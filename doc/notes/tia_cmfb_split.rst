TIA output common mode over corners
===================================

The first-stage load is split between a common-mode diode half (m3a, m4a) and a CMFB-driven half (m3b, m4b). With m3a at a shorter length than the output devices m6, the share of the load current that the CMFB had to supply moved with process and temperature, and at one end the CMFB half ran out of range. The output common mode then missed vocm by tens of millivolts.

m3a and m4a were given the length of m6 (0.5 um, two fingers of 2.5 um), so the ratio that sets the output current tracks m6 over corners and the CMFB half works near the middle of its range. The tia_loop bench then read an output common-mode error of +1.6 mV at tt, -9 mV at ss_cold and +24 mV at ff_hot.
