"""Capacitor DAC DNL bench"""

import sys

from jacketcells.measure.dac import run

sys.exit(run())
