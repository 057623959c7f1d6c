import importlib
import json
from pathlib import Path


class ModelMissing(Exception):
    pass


# Every call into the model stands in this file, so that a change of its API
# touches nothing else.

class Model:
    def __init__(self, run_folder):
        folder = Path(run_folder)
        found = sorted(folder.glob("**/model.json")) if folder.is_dir() else []
        if not found:
            raise ModelMissing(f"no model.json under {folder}; run the model bench at tt first")
        try:
            self.module = importlib.import_module("model")
        except ImportError as error:
            raise ModelMissing(f"cannot import the model package: {error}")
        try:
            self.params = json.loads(found[0].read_text())
        except (OSError, ValueError) as error:
            raise ModelMissing(f"cannot read {found[0]}: {error}")
        self.source = found[0]

    def imd(self, pout_dbm, env):
        return sidebands(self.module.predict(self.params, pout_dbm=pout_dbm, env=env))

    def with_b_current(self, amp_ua, phase_deg, pout_dbm=-10):
        return sidebands(self.module.predict_b_current(self.params, pout_dbm, amp_ua, phase_deg))

    def own_b_current(self, pout_dbm=-10):
        """The circuit's own injected envelope current referred to B, as (amplitude in uA, phase in degrees)."""
        if not hasattr(self.module, "own_b_current"):
            raise ModelMissing("the model gives no own_b_current")
        amp_ua, phase_deg = self.module.own_b_current(self.params, pout_dbm)
        return float(amp_ua), float(phase_deg) % 360


def sidebands(result):
    values = []
    for name in ("im3l_dbc", "im3u_dbc"):
        if isinstance(result, dict) and name in result:
            values.append(float(result[name]))
        elif hasattr(result, name):
            values.append(float(getattr(result, name)))
        else:
            raise ModelMissing(f"the model's prediction has no {name}")
    return tuple(values)
