"""Block measurements shared by the model and loop benches: one module a block measurement.

Block measurements shared by the model and loop benches, the model's parameter file and its runs.

Each bench run measures what it needs at its own corner through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST; nothing is cached between runs. Every block runs as transistors with its real
next stage as load; bench sources drive through 1 kohm with 150 ps edges, or are the held control
voltage of a tuning run (as in the ring bench). Any failure raises spicerun.BenchError (a run) or
ValueError (a measurement); no function returns a default in place of a figure.

  base       the reference, the bench's edges, the estimated loads, the codes' bits, wrdata files
  tuning     (a) the oscillator's frequency against band and VCTRL with its real loads
  search     (b) the logic's band search at VPRE
  pump       (c) the detector and pump's charge a cycle against the offset
  lpf        (d) the filter's R, C1, C2 at every trim code, (e) the preset
  divider    (f) the divider's delay and FB's high time, from tuning waveforms
  restart    (g) the divider hold's restart: the clock gate's setup window against the oscillator
  dtc        (h) the reference path's DTC: its delay at every code, its sampler's decision point
             (blocks.measure_dtc; its other names stay in blocks.dtc)
  modelfile  the model's parameter file and its runs in Icarus

Each module's docstring says how it measures. The package's names are those of its modules
(blocks.search_band is blocks.search.search_band): the benches call them through the package.
"""

from .base import *  # noqa: F401,F403
from .base import _finite  # noqa: F401
from .tuning import *  # noqa: F401,F403
from .divider import *  # noqa: F401,F403
from .search import *  # noqa: F401,F403
from .pump import *  # noqa: F401,F403
from .lpf import *  # noqa: F401,F403
from .restart import *  # noqa: F401,F403
from .dtc import measure_dtc  # noqa: F401
from .modelfile import *  # noqa: F401,F403
