"""Cell frame of the glideramp library"""

import dataclasses

from glideramp.rules import Rules

SITE_NAME = "GlideRampSite"
HEIGHT_NM = 5040
SITES = 8
PC_TRACKS = 4
PC_TRACK_FIRST = 5


class FrameError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Frame:
    """Sizes shared by every row cell, in nm."""

    site_width: int
    height: int
    width: int
    rail_width: int
    well_inset: int
    signal_tracks: tuple
    pc_tracks: tuple

    @property
    def rail(self):
        return (0, -self.rail_width // 2, self.width, self.rail_width // 2)


def frame(rules: Rules, sites: int = SITES) -> Frame:
    site = rules.nm("site_width")
    pitch3 = rules.nm("metal3_pitch")

    # keep wells of any two phases NW.b1 apart across every edge
    inset = rules.nm("nwell_space_other_net") // 2

    if HEIGHT_NM % pitch3:
        raise FrameError(f"frame height {HEIGHT_NM} nm is not a multiple of the Metal3 pitch {pitch3} nm")
    tracks = tuple(site // 2 + site * k for k in range(sites))
    pc = tuple(pitch3 * (PC_TRACK_FIRST + k) for k in range(PC_TRACKS))
    return Frame(site, HEIGHT_NM, site * sites, rules.nm("rail_width"), inset, tracks, pc)
