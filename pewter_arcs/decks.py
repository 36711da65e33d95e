"""Simulator settings of each deck kind: the template, the step cap and the leakage abstol.

The step options (trtol, chgtol) are written in the deck template. A deck kind takes them
with its larger step cap only after the step check has passed on a fixed list of points; a
kind that misses keeps a finer step and the check's report says so.
"""

from dataclasses import dataclass

TEMPLATE = "cell_transient.sp"
RESTART_TEMPLATE = "cell_restart.sp"
REFERENCE_TEMPLATE = "cell_transient_reference.sp"
OPERATING_POINT_TEMPLATE = "cell_operating_point.sp"
REFERENCE_STEP = 0.25e-12
LEAKAGE_TOP_STEP = 1e-9

# abstol of leakage decks by corner: at most 1% of the least leakage current of the cell
ABSTOL_SHARE = 0.01
ABSTOL = {"tt": 1e-12}


class DeckError(Exception):
    pass


@dataclass(frozen=True)
class DeckSetting:
    template: str
    max_step: float
    fine: float = 1e-12
    restart: bool = False


# fine: the step held over each edge of a leakage hold before it grows to max_step
# restart: the run starts from the state that a set-up run of kind "setup" left
# A restarted arc run steps at most 7 ps: at 10 ps its output slew of DFFHQNx2 at 40 ps into
# 11.52 fF read 0.52 ps from the fine-step run, over the 0.5 ps bound.
SETTINGS = {
    "arc": DeckSetting(RESTART_TEMPLATE, 7e-12, restart=True),
    # at 10 ps SDFHx1's hidden power of SI read 3.16 aJ from the fine-step run, over 3 aJ
    "still": DeckSetting(RESTART_TEMPLATE, 5e-12, restart=True),
    "discovery": DeckSetting(TEMPLATE, 10e-12),
    "constraint": DeckSetting(RESTART_TEMPLATE, 10e-12, restart=True),
    "setup": DeckSetting(TEMPLATE, 10e-12),
    # leakage is the operating point, whose nodesets come from a set-up run at this step
    "leakage": DeckSetting(OPERATING_POINT_TEMPLATE, 10e-12),
    "hold": DeckSetting(TEMPLATE, LEAKAGE_TOP_STEP, fine=10e-12),
}

# the same runs made whole, each from time zero with the same step cap, against which the
# restarted kinds are checked
WHOLE = {kind: DeckSetting(TEMPLATE, setting.max_step, setting.fine) if setting.restart
         else setting for kind, setting in SETTINGS.items()}

REFERENCE = {kind: DeckSetting(REFERENCE_TEMPLATE, REFERENCE_STEP, fine=REFERENCE_STEP)
             for kind in ("arc", "still", "discovery", "constraint", "setup")}
REFERENCE["leakage"] = DeckSetting(OPERATING_POINT_TEMPLATE, REFERENCE_STEP)


def abstol(corner):
    if corner not in ABSTOL:
        raise DeckError(f"no leakage abstol for corner {corner}")
    return ABSTOL[corner]


def check_abstol(least_current, tolerance):
    """The leakage plan's check: abstol at most 1% of the least leakage current."""
    if least_current is None or not least_current > 0:
        raise DeckError(f"least leakage current {least_current} A cannot bound abstol")
    if tolerance > ABSTOL_SHARE * least_current:
        raise DeckError(f"abstol {tolerance:.3g} A is over 1% of the least leakage current "
                        f"{least_current:.3g} A")
