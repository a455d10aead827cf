"""The control RTL in ngspice d_cosim: compile with Icarus and write the SPICE lines."""
import subprocess
from pathlib import Path

RTL = Path(__file__).resolve().parents[1] / "rtl"
TOP = "control_cosim"
PARAMETERS = ("PRESET_COARSE", "PRESET_MEDIUM", "PRESET_FINE", "PRESET_PROP_UNITS", "PRESET_RATIO", "START_GEAR",
              "RUN_DELAY", "WARM_START", "HOLD_CODES")

# wrapper vectors, most significant first, as d_cosim maps them onto its node lists
INPUTS = (("clock_logic", 1), ("reset_n", 1), ("standby", 1), ("bb_prev", 1), ("bb", 1), ("count_tap", 1))
OUTPUTS = (("coarse", 5), ("medium", 31), ("fine", 95), ("prop_enable", 16),
           ("dco_enable", 1), ("divider_run", 1), ("lock", 1), ("release_code", 8))


class CosimError(RuntimeError):
    pass


def compile_rtl(out_dir, params):
    """Compile rtl/*.sv with the wrapper on top into out_dir/control.vvp."""
    unknown = sorted(set(params) - set(PARAMETERS))
    if unknown:
        raise CosimError(f"unknown parameters {', '.join(unknown)}")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    vvp = out_dir / "control.vvp"
    if vvp.exists():
        vvp.unlink()
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise CosimError(f"no sources in {RTL}")
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(vvp)]
    for name, value in sorted(params.items()):
        command += ["-P", f"{TOP}.{name}={int(value)}"]
    result = subprocess.run(command + [str(source) for source in sources], capture_output=True, text=True)
    if result.returncode != 0 or not vvp.exists():
        raise CosimError(f"iverilog failed:\n{result.stderr}")
    return vvp


def _bit_names(ports, nodes):
    """Analog node of every wrapper bit, most significant first."""
    missing = [name for name, _ in ports if name not in nodes]
    extra = sorted(set(nodes) - {name for name, _ in ports})
    if missing or extra:
        raise CosimError(f"nodes missing for {missing}, unknown ports {extra}")
    names = []
    for name, width in ports:
        node = str(nodes[name])
        if not node or any(character.isspace() for character in node):
            raise CosimError(f"bad node name {node!r} for {name}")
        names += [f"{node}{bit}" for bit in reversed(range(width))] if width > 1 else [node]
    return names


def _level(vdd, scale=1.0):
    if isinstance(vdd, str):
        return f"{{{vdd}*{scale:g}}}" if scale != 1.0 else f"{{{vdd}}}"
    return f"{float(vdd) * scale:g}"


def cosim_lines(vvp, nodes_in, nodes_out, vdd, delay=100e-12, high_at_start=(), start_s=0.5e-9):
    """SPICE lines: an adc_bridge a input, the d_cosim instance, a dac_bridge an output bit.

    nodes_in maps each input port to its analog node, nodes_out each output port to its node
    (single bits) or node prefix (vectors: prefix0 is bit 0). vdd is a number or a parameter name.
    delay is the logic's clock-to-output time. d_cosim drives 0 at the operating point and until its
    first input event, so the output nodes named in high_at_start are ORed with a pulse that holds them
    high at the operating point and for start_s, while the logic comes out of reset.
    """
    inputs = _bit_names(INPUTS, nodes_in)
    outputs = _bit_names(OUTPUTS, nodes_out)
    lines = ["* control RTL in d_cosim"]
    for node in inputs:
        lines.append(f"acosim_adc_{node} [{node}] [cosim_in_{node}] cosim_adc")
    lines.append(f"acosim [{' '.join('cosim_in_' + node for node in inputs)}]")
    lines.append(f"+ [{' '.join('cosim_out_' + node for node in outputs)}] null cosim_control")
    unknown = sorted(set(high_at_start) - set(outputs))
    if unknown:
        raise CosimError(f"high_at_start names nodes that are no output: {', '.join(unknown)}")
    for node in outputs:
        if node in high_at_start:
            lines.append(f"acosim_start_{node} [cosim_out_{node} cosim_start] cosim_held_{node} cosim_or")
            lines.append(f"acosim_dac_{node} [cosim_held_{node}] [{node}] cosim_dac")
        else:
            lines.append(f"acosim_dac_{node} [cosim_out_{node}] [{node}] cosim_dac")
    if high_at_start:
        lines += [f"vcosim_start cosim_start_level 0 PWL(0 {_level(vdd)} {start_s:g} {_level(vdd)}"
                  f" {start_s + 10e-12:g} 0)",
                  "acosim_start [cosim_start_level] [cosim_start] cosim_adc",
                  ".model cosim_or d_or(rise_delay=1p fall_delay=1p)"]
    lines += [
        f".model cosim_adc adc_bridge(in_low={_level(vdd, 0.5)} in_high={_level(vdd, 0.5)}"
        " rise_delay=1p fall_delay=1p)",
        f".model cosim_control d_cosim simulation=\"ivlng\" sim_args=[\"{Path(vvp).resolve()}\"]"
        f" delay={delay:g}",
        f".model cosim_dac dac_bridge(out_low=0 out_high={_level(vdd)} t_rise=30p t_fall=30p)",
    ]
    return lines
