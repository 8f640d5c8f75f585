import importlib.util
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from yokedrail.kit import root  # noqa: E402
from yokedrail.stick.rules import RULE_TABLE, Rules  # noqa: E402

GENERATOR = ROOT / "cells" / "yo_cscd" / "yo_cscd.py"


def generator():
    spec = importlib.util.spec_from_file_location("yo_cscd_layout", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def rules_with(folder, **values):
    table = json.loads((root(generator().KIT) / RULE_TABLE).read_text())
    table["drc_rules"].update(values)
    path = folder / "rules.json"
    path.write_text(json.dumps(table))
    return Rules(path)


def test_committed_stick_is_what_the_generator_writes():
    module = generator()
    assert module.build() == module.STICK.read_text(), "cells/yo_cscd/yo_cscd.stick is stale: run cells/yo_cscd/yo_cscd.py"


def test_channels_lie_between_the_nearest_pads_with_m1_b_to_spare():
    module = generator()
    _, router, _ = module.placed(Rules.of_kit(module.KIT))
    assert [y // 420 for y in router.channel(0)] == list(range(5, 13))
    assert [y // 420 for y in router.channel(1)] == list(range(23, 33))


@pytest.mark.parametrize("space, lowest", [(0.21, 23), (0.215, 24)])
def test_upper_channel_loses_its_lowest_track_just_past_its_margin(tmp_path, space, lowest):
    module = generator()
    _, router, _ = module.placed(rules_with(tmp_path, M1_b=space))
    assert router.channel(1)[0] // 420 == lowest


def test_too_few_tracks_is_an_error_and_no_stick(monkeypatch):
    module = generator()
    monkeypatch.setattr(module.Router, "channel", lambda self, half: [self.t.metal1_y(6 if half == 0 else 28)])
    with pytest.raises(module.LayoutError, match="no track assignment"):
        module.build()


def test_same_net_pads_closer_than_m1_b_are_bridged():
    module = generator()
    _, router, _ = module.placed(Rules.of_kit(module.KIT))
    key = ("SENSE", 0)
    gates = sorted(x for kind, x, _ in router.nets[key] if kind == "gate")
    spans = router.tall(key)
    bridged = [span for span in spans if span[1] - span[0] > 2 * router.pad]
    assert bridged and all(any(low <= gate - 100 and gate + 100 <= high for gate in gates) for low, high in bridged)


def pmos_margin(module, rules):
    layout, _, width = module.placed(rules)
    right = max(run["xs"][-1] + layout.end for run in layout.rows if run["kind"] == "pmos")
    return width - right


def test_last_pmos_active_keeps_nw_c1_from_the_right_edge():
    module = generator()
    rules = Rules.of_kit(module.KIT)
    assert pmos_margin(module, rules) == rules["NW_c1"]


def test_a_narrower_nw_c1_narrows_the_cell(tmp_path):
    module = generator()
    narrower = rules_with(tmp_path, NW_c1=0.52)
    assert pmos_margin(module, narrower) == narrower["NW_c1"]
    assert module.placed(narrower)[2] == module.placed(Rules.of_kit(module.KIT))[2] - 100
