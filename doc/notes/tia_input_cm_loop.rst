Positive input common-mode loop in the TIA
==========================================

The input common mode of the TIA is set by the output common mode minus the photocurrent times Rf, so the inputs follow the outputs through Rf. With the whole first-stage load driven by the CMFB, the loop from the output common mode through Rf, the input pair and the first stage back to the outputs had a gain above one and positive sign, and the amplifier latched toward a rail in the operating point.

Half of the first-stage load was made a common-mode diode (xrxp, xrxn and m3a, m4a), which has no differential gain and keeps that loop gain below one. The CMFB drives the other half.
