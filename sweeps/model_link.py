import importlib
from pathlib import Path

from sweeps.runs import SweepError, equivalent_injection


class ModelMissing(Exception):
    pass


class ModelRefused(Exception):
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
            self.params = self.module.load(found[0])
        except Exception as error:
            raise ModelMissing(f"the model cannot read {found[0]}: {error}")
        self.source = found[0]

    def imd(self, pout_dbm, env):
        try:
            result = self.module.predict(self.params, pout_dbm=pout_dbm, env=env)
        except (ValueError, ArithmeticError) as error:
            raise ModelRefused(f"at {pout_dbm:.1f} dBm out the model stops: {error}")
        return sidebands(result)

    def with_b_current(self, amp_ua, phase_deg, pout_dbm=-10):
        return sidebands(self.module.predict_b_current(self.params, pout_dbm, amp_ua, phase_deg))

    def own_b_current(self, pout_dbm=-10):
        """The circuit's injected envelope referred to B, as (uA, degrees).

        Referred exactly as the transistor runs are: the model's on-off IM3
        step against its step for a 1 uA current into B.
        """
        on = self.module.predict(self.params, pout_dbm=pout_dbm, env=1)
        off = self.module.predict_b_current(self.params, pout_dbm, 0.0, 0.0)
        probe = self.module.predict_b_current(self.params, pout_dbm, 1.0, 0.0)
        try:
            found = equivalent_injection(phasors(on), phasors(off), phasors(probe), 1.0, 0.0)
        except SweepError as error:
            raise ModelMissing(f"the model's B current does not move IM3: {error}")
        return found["amp_ua"], found["phase_deg"]


def phasors(result):
    try:
        return complex(result["im3l"]), complex(result["im3u"])
    except (KeyError, TypeError) as error:
        raise ModelMissing(f"the model's prediction has no IM3 phasor: {error!r}")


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
