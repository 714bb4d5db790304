import os
import sys

import klayout.db as db

TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
sys.path.insert(0, os.path.join(TECH, "python"))
sys.path.insert(0, os.path.join(TECH, "python/pycell4klayout-api/source/python"))
technology = db.Technology.create_technology("sg13g2")
technology.load(os.path.join(TECH, "tech/sg13g2.lyt"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
