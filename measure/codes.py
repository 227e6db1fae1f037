# ----------------------------------------------------------------------------
# codes.py   per-code response of the tune sweep
# ----------------------------------------------------------------------------
from dataclasses import dataclass

from .cutoff import band
from .waveform import MeasurementError, read_columns, read_table

CODES = 32
OUT_MIN_V = 0.45
OUT_MAX_V = 0.85


@dataclass
class CodeResult:
    code: int
    vout: float
    vtune: float
    tail_vds: float
    gain_db: float = float("nan")
    flc_hz: float = float("nan")
    fhc_hz: float = float("nan")
    left_out: bool = False
    note: str = ""


def load_sweep(folder, codes=CODES):
    """Every code of the sweep. A code whose output DC lies outside the
    channel's range, or whose response gives no cutoffs, is left out."""
    dc = read_table(folder / "dc.data")
    if list(dc) not in (["code", "vout", "vtune", "tail_vds"], ["code", "vout", "vtune"]):
        raise MeasurementError(f"{folder / 'dc.data'}: columns {list(dc)}, expected code vout vtune [tail_vds]")
    if len(dc["code"]) != codes:
        raise MeasurementError(f"dc.data holds {len(dc['code'])} codes, {codes} expected")
    results = []
    for index in range(codes):
        code = int(dc["code"][index])
        if code != index:
            raise MeasurementError(f"dc.data row {index + 1} is code {code}, expected {index}")
        tail_vds = dc["tail_vds"][index] if "tail_vds" in dc else float("nan")
        result = CodeResult(code, dc["vout"][index], dc["vtune"][index], tail_vds)
        if not OUT_MIN_V <= result.vout <= OUT_MAX_V:
            result.left_out = True
            result.note = f"output DC {result.vout:.3f} V"
        else:
            table = read_ac(folder / f"ac_{code}.data")
            try:
                result.gain_db, result.flc_hz, result.fhc_hz = band(*table)
            except MeasurementError as error:
                result.left_out = True
                result.note = str(error)
        results.append(result)
    return results


def read_ac(path):
    """wrdata of one complex vector: frequency, real part, imaginary part."""
    _, data = read_columns(path, names=["frequency", "v(out)", "v(out)"], min_rows=20)
    return data[:, 0], data[:, 1], data[:, 2]


def usable(results):
    return {result.code: result.flc_hz for result in results if not result.left_out}


def print_left_out(results):
    left_out = [result for result in results if result.left_out]
    if left_out:
        print("codes left out of the figures:")
        for result in left_out:
            print(f"  code {result.code}: {result.note}")
