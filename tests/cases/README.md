Test inputs that the project writes:

- waveform files written by the tests themselves (garbled inputs that the measurements must refuse),
  made at each run and not kept;
- wide_space_case.py, a KLayout script that draws the layout case for tests/wide_space.py; its GDS is
  made at each run and not kept.
