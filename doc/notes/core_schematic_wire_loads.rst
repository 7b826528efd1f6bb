Estimated wire loads in the core's schematic
============================================

The blocks of the core (wef_trackhold, wef_comparator, wef_bank, wef_core) carry estimated wire loads as ideal capacitors (cw_*), so that the schematic simulates close to a drawn circuit. LVS refuses a schematic with ideal elements, since no layout can match them.

The layout target writes build/layout/wef_core_schematic.spice from the four block files with every cw_ line removed, and signoff/core.toml compares the layout with that file. The drawn core's own wiring then comes from the extraction. signoff/frontend.toml now lists wef_core with its layout key, so every bench that holds the core simulates the extraction and none of the core's estimated loads. They stay in spice/ for the benches tia_loop and tia_start, whose decks load the TIA with the track-and-hold alone and include its schematic.
