Two layout builds at once
=========================

A clean-clone CI run failed in the faults of signoff/cdac.toml. Both layout faults rebuild
the array's GDS at the same time, and one build stopped while importing the kit's PCell
library with ``FileNotFoundError`` on ``rfcmim_code_pre.py`` in the temporary folder. The
library preprocesses each PCell module into that folder under a fixed name, imports it and
deletes it, so the second build deleted the file that the first was about to read. The CI run
before it had passed the same faults, so it depends on the timing of the two builds.

layout/cdac_array.py now points Python's temporary folder at a folder of its own for each run
and removes it at exit. Four builds started together all finished, with equal GDS files.
