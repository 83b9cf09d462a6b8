# ============================================================================
# rectifier_corners.py : the rectifier's sign-off corners, for the tests
# ============================================================================

import os
import tomllib

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "rectifier.limits.toml")


def typical():
    """The one corner named tt in the rectifier's limits."""
    with open(LIMITS, "rb") as stream:
        found = [item for item in tomllib.load(stream)["corner"] if item["name"] == "tt"]
    assert len(found) == 1, f"{LIMITS} holds {len(found)} corners named tt"
    return found[0]
