"""Loop that writes the report"""

import json

from . import report
from .ranking import ranked


def run(trials):
    return json.dumps(report.best(ranked(trials)))
