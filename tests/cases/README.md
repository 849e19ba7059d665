Waveform files written by the tests themselves (garbled inputs that the measurements must refuse).
They are made at each run and not kept.
