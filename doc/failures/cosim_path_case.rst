Logic view lost in a path with capitals
=======================================

On a clean clone in a temporary folder, the whole-circuit readings of the
trim ran for over 40 CPU-minutes each instead of about 13, while the benches
that signoff runs itself were normal. ngspice lowercases the strings of
``sim_args``, so the d_cosim model asked for the logic's view under a path
whose capitals were lost ("Unable to open input file"), and the run went on
without the logic. signoff reaches the same view through a link with a
lowercase name in the run folder, which is why only the trim's own decks
failed.

The trim's decks now do the same: ``trim/measurement.py`` links
``readout_ctrl.vvp`` into each run folder and names it by a relative path.
A unit test checks that no path of the machine stands in ``sim_args``.
