Layout builds that ran at once in the faults' copies
===================================================

The `.ci/run` of 68b69a2 failed after 6157 s. Every row of signoff/frontend.toml had run, and three of its four planted faults were caught, but the build of bank_codes_swapped stopped in the kit's PCell library with ``FileNotFoundError: /tmp/via_stack_code_pre.py``. A fault with a failed build is no catch, so the configuration ended SIGNOFF FAIL.

The kit's PCell library preprocesses each of its Python modules into a file named after the module in the temporary folder, imports it and deletes it. Signoff builds the two bank faults in copies of their own at the same time, each with ``make extracted``, so two KLayout runs of layout/wef_core.py wrote, read and deleted the same files, and one of them found its file already gone. A single build, as in `make all`, never meets another one.

The Makefile now runs every KLayout script with TMPDIR set to a fresh folder of its own, which it removes afterwards. Two layout builds started together in two copies of the tree (``make build/layout/wef_core.gds``) both ended with exit 0, and in the `.ci/run` of 74a069a all four faults of signoff/frontend.toml were built and caught.
