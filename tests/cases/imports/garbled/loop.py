"""Loop whose import line is cut short"""

from . import (
