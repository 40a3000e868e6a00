The performance table is written here by ``doc/results_table.py`` (``make results``) from the
sign-off reports of one whole ``.ci/run``. It has not been written for this release yet: the CI run
of 60cded7 had not ended when this file was committed, and the figures of the blocks' own
configurations from that run are given in the verification chapter.
