"""Own checks of written Liberty"""

from yagelib.checks.tools import CheckError, MapResult, StaResult, map_design, sta_link

__all__ = ["CheckError", "MapResult", "StaResult", "map_design", "sta_link"]
