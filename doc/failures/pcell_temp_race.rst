=========================================================
Layout builds side by side delete each other's PCell code
=========================================================

1. Failure
==========

A clean-clone ``.ci/run`` ended SIGNOFF FAIL for wastherm because the build of the planted fault ``startup_injector_open`` failed: KLayout stopped in the kit's PCell library (``sg13g2_pycell_lib/__init__.py``, line 244) with ``FileNotFoundError: /tmp/bondpad_code_pre.py``. The same commit had passed ``.ci/run`` once before; the fault's build had not changed.

2. Cause
========

When the kit's PCell library loads, it writes a preprocessed copy of each PCell module that holds ``#ifdef`` lines to ``tempfile.gettempdir()`` under a fixed name (``bondpad_code_pre.py`` and others), imports it and deletes it. Signoff builds the planted faults side by side, each with ``make gds``, so two KLayout runs could load the library at the same moment; one deleted the file that the other was about to import. Whether it happens depends on timing alone.

3. Fix
======

The Makefile runs every KLayout job of the project (``build/gds/%.gds`` and ``layout-plot``) with a TMPDIR of its own, made by ``mktemp -d`` and removed afterwards. Three ``make -B -j2 gds`` started at once, six KLayout runs in all, then built every layout with no error and left no ``*_pre.py`` file in /tmp. The layouts themselves are unchanged.
