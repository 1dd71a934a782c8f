Two layout builds at once
=========================

Seen
  With two planted faults that both rebuild the layout, one fault's
  ``make layout`` stopped in the kit's PCell library with
  ``FileNotFoundError: /tmp/bondpad_code_pre.py``, and signoff counted the
  fault as not caught.

Cause
  The kit's PCell library writes each preprocessed PCell module to
  ``tempfile.gettempdir()`` under a fixed name, imports it and removes it.
  Two KLayout runs at once remove each other's files.

Fix
  ``make layout`` and ``make png`` give KLayout its own ``TMPDIR`` under the
  project's ``build/``, so each copy of the project that signoff makes for a
  fault has its own.
