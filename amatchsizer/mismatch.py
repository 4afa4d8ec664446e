"""MOS mismatch coefficients, read from the kit's ngspice mismatch libraries."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .kit import device_info

PARAMETERS = "sg13g2_moshv_mismatch.lib"
MODELS = "sg13g2_moshv_mod_mismatch.lib"
TERMS = ("delvto", "factuo", "dw", "dl")


class MismatchError(ValueError):
    pass


@dataclass(frozen=True)
class MosMismatch:
    """Per-device mismatch of one MOS flavour, in the kit's own law.

    Each instance draws delvto with sigma a_vth / sqrt(W L m), factuo (a factor on
    mobility) with sigma a_beta / sqrt(W L m), and its drawn W and L with the
    absolute sigmas dw and dl, all in volts and micrometres.
    """

    device: str
    a_vth_v_um: float
    a_beta_um: float
    dw_um: float
    dl_um: float

    def sigma_vth(self, w_um, l_um):
        """Threshold sigma of one device of total width w_um, in volts."""
        return self.a_vth_v_um / math.sqrt(w_um * l_um)

    def sigma_beta(self, w_um, l_um, instances):
        """Relative current-factor sigma of one device drawn as equal instances.

        The W and L draws are per instance, so they average over the instances,
        while the mobility term follows the whole area.
        """
        unit_w = w_um / instances
        return math.sqrt(self.a_beta_um ** 2 / (w_um * l_um)
                         + ((self.dw_um / unit_w) ** 2 + (self.dl_um / l_um) ** 2) / instances)


def _parameters(path):
    if not path.is_file():
        raise MismatchError(f"the kit has no MOS mismatch parameters at {path}")
    found = {}
    pattern = re.compile(r"^\s*\.param\s+(sg13g2_hv_[np]mos)_(\w+)_mm\s*=\s*(\S+)\s*$", re.I)
    for line in path.read_text().splitlines():
        match = pattern.match(line)
        if not match:
            continue
        flavour, term, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MismatchError(f"{path}: cannot read {flavour}_{term}_mm = {text!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise MismatchError(f"{path}: {flavour}_{term}_mm must be positive, got {value}")
        found[(flavour.lower(), term.lower())] = value
    return found


def _check_law(path, device, flavour):
    """The model file must apply each coefficient in the law MosMismatch assumes."""
    if not path.is_file():
        raise MismatchError(f"the kit has no MOS mismatch models at {path}")
    text = re.sub(r"\s+", "", path.read_text())
    body = re.search(rf"\.subckt{device}dgsb(.*?)\.ends", text, re.I | re.S)
    if body is None:
        raise MismatchError(f"{path}: no subcircuit {device}")
    laws = {
        "delvto": f"delvto='agauss(0,{flavour}_delvto_mm/sqrt(m*l*w*1e12),",
        "factuo": f"factuo='agauss(1,{flavour}_factuo_mm/sqrt(m*l*w*1e12),",
        "dw": f"w='agauss(w,{flavour}_dw_mm,",
        "dl": f"l='agauss(l,{flavour}_dl_mm,",
    }
    for term, law in laws.items():
        if law.lower() not in body.group(1).lower():
            raise MismatchError(f"{path}: {device} does not apply {flavour}_{term}_mm as "
                                f"{law}...; the offset model's law would not be the kit's")


def mos(models_dir, device):
    """Mismatch coefficients of an hv MOS device from the kit's model folder."""
    device_info(device)
    models_dir = Path(models_dir)
    flavour = "sg13g2_" + device.removeprefix("sg13_")
    values = _parameters(models_dir / PARAMETERS)
    missing = [term for term in TERMS if (flavour, term) not in values]
    if missing:
        raise MismatchError(f"{models_dir / PARAMETERS}: no {', '.join(f'{flavour}_{t}_mm' for t in missing)}")
    _check_law(models_dir / MODELS, device, flavour)
    return MosMismatch(
        device=device,
        a_vth_v_um=values[(flavour, "delvto")],
        a_beta_um=values[(flavour, "factuo")],
        dw_um=values[(flavour, "dw")] * 1e6,
        dl_um=values[(flavour, "dl")] * 1e6,
    )
