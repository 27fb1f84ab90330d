from botspark.report import views


def test_views_names_drawn_and_schematic_blocks():
    config = {"library": {"cells": ["trig_chain", "onoff_driver", "coil_q10", "supply_short"]},
              "cell": [{"name": "supply_short", "layout": "build/layout/supply_short.gds"},
                       {"name": "onoff_driver", "layout": ""}]}
    assert views(config) == "supply_short extracted, trig_chain, onoff_driver as schematics"


def test_views_with_nothing_drawn():
    config = {"library": {"cells": ["td_dac"]}}
    assert views(config) == "no block extracted, td_dac as schematics"
