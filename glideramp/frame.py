"""Cell frame of the glideramp library"""

import dataclasses

from glideramp.rules import Rules

SITE_NAME = "GlideRampSite"
HEIGHT_NM = 5880
PC_TRACKS = 4
PC_TRACK_FIRST = 2


class FrameError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Frame:
    """Sizes shared by every row cell, in nm."""

    site_width: int
    height: int
    rail_width: int
    well_inset: int
    tap_inset: int
    pc_tracks: tuple

    @property
    def half_rail(self):
        return self.rail_width // 2

    def signal_tracks(self, width):
        return tuple(range(self.site_width // 2, width, self.site_width))


def frame(rules: Rules, height: int = HEIGHT_NM) -> Frame:
    site = rules.nm("site_width")
    pitch3 = rules.nm("metal3_pitch")
    if height % pitch3:
        raise FrameError(f"frame height {height} nm is not a multiple of the Metal3 pitch {pitch3} nm")

    # keep wells of any two phases NW.b1 apart across every edge
    well_inset = rules.nm("nwell_space_other_net") // 2

    # keep every tie half of Act.b inside the cell, so no two cells' ties merge
    tap_inset = rules.nm("activ_space") // 2

    tracks = tuple(pitch3 * (PC_TRACK_FIRST + k) for k in range(PC_TRACKS))
    if tracks[-1] + pitch3 > height:
        raise FrameError(f"the PC tracks up to {tracks[-1]} nm do not fit a frame {height} nm high")
    return Frame(site, height, rules.nm("rail_width"), well_inset, tap_inset, tracks)
