Layout builds at once broke each other
======================================

The first run of the planted layout faults failed in the build of one fault's copy. The kit's
PCell library stopped with a missing file, ``rfpmosHV_code.py``, while it loaded.

While it loads, the library writes a preprocessed copy of each PCell's code to the system temp
folder under a fixed name (``<module>_pre.py``), imports it and deletes it. signoff builds the
fault copies side by side, so one build deleted a file that another was still importing.

``layout/qvco_core.py`` now points Python's temp folder at a folder of its own before it loads the
library, so any number of builds can run at once. The rerun of
``signoff run signoff/qvco_core.toml --only faults`` built all three copies, and each fault was
caught.
