# Written core netlist

import json
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "build" / "classf_core"
DIMENSION = re.compile(r"\b(w|l)='([^']*)'")
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")


@pytest.fixture(scope="module")
def written():
    netlist = CORE / "classf_core.spice"
    assert netlist.exists(), "run make netlist first"
    print(f"reading {netlist}")
    plan = json.loads((CORE / "devices.json").read_text())["devices"]
    return netlist.read_text(), plan


def instances(text):
    """Instance name, model and parameter text of each joined instance."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for line in joined.splitlines():
        words = line.split()
        if words and words[0].startswith("x"):
            model = next(word for word in words if word in MODELS)
            found[words[0]] = (model, line)
    return found


def test_ports_in_order(written):
    text, _ = written
    assert re.search(r"\.SUBCKT classf_core\s*\n\+ RF_IN DRAIN VDD EN VSS", text)


def test_every_dimension_is_in_microns(written):
    # ihp-hdl21 writes a bare number as it stands, which ngspice reads as metres
    text, _ = written
    dimensions = DIMENSION.findall(text)
    assert dimensions
    for name, value in dimensions:
        assert value.endswith("u"), f"{name}={value} lacks its micron suffix"


def test_geometry_matches_the_plan(written):
    text, plan = written
    found = instances(text)
    for name, device in plan.items():
        copies = [key for key in found if key == f"x{name}" or key.startswith(f"x{name}_")]
        assert len(copies) == device.get("segments", 1), name
        for key in copies:
            line = found[key][1]
            assert f"w='{device['w']:g}u'" in line, line
            assert f"l='{device['l']:g}u'" in line, line


def test_replica_is_one_main_finger(written):
    _, plan = written
    main, replica = plan["main"], plan["replica"]
    assert replica["ng"] == 1
    assert replica["w"] * 20 == pytest.approx(main["w"], rel=1e-6, abs=0)
    assert replica["w"] == pytest.approx(main["w"] / main["ng"], rel=1e-6, abs=0)


def test_no_multiplier_above_one(written):
    text, _ = written
    assert set(re.findall(r"\bm='([^']*)'", text)) == {"1"}


def test_core_follows_the_sizing_record(written):
    # The main device, its replica and C_pad come from the record that make wrote before the core
    _, plan = written
    record = json.loads((ROOT / "build" / "sizing" / "classf_driver.json").read_text())
    core = record["classf_core"]
    print(f"record: W {core['main_width'] * 1e6:.2f} um, {core['main_fingers']} fingers, C_pad "
          f"{core['c_pad'] * 1e15:.2f} fF; plan: {plan['main']}, C_pad {plan['c_pad']['farads'] * 1e15:.2f} fF")
    assert plan["main"]["w"] == pytest.approx(core["main_width"] * 1e6, rel=1e-9, abs=0)
    assert plan["main"]["ng"] == core["main_fingers"] == record["device"]["fingers"]
    assert core["main_width"] == record["device"]["width_m"]
    assert plan["replica"]["w"] * core["replica_ratio"] == pytest.approx(plan["main"]["w"], rel=1e-6, abs=0)

    # The MIM side is snapped to the grid, which moves C_pad by a fraction of a percent
    assert plan["c_pad"]["farads"] == pytest.approx(core["c_pad"], rel=0.01, abs=0)
    assert core["c_pad"] == record["c_pad_f"]


def test_record_without_core_values_fails(tmp_path):
    import subprocess

    generator = ROOT / ".venv-gen" / "bin" / "python"
    record = tmp_path / "record.json"
    record.write_text(json.dumps({"about": "a record of another version"}))
    result = subprocess.run([str(generator), "generators/classf_core.py", "--record", str(record), "--out",
                             str(tmp_path / "core")], cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(result.stderr)
    assert result.returncode != 0
    assert "holds no classf_core values" in result.stderr
    assert not (tmp_path / "core" / "classf_core.spice").exists()


def connections(text):
    """Nodes of each joined instance, in the order they are written."""
    joined = re.sub(r"\n\+", " ", text)
    nodes = {}
    for line in joined.splitlines():
        words = line.split()
        if words and words[0].startswith("x"):
            model = next(index for index, word in enumerate(words) if word in MODELS)
            nodes[words[0]] = words[1:model]
    return nodes


def shunt_values():
    """Shunt values the record asks for, or the generator's own."""
    record = json.loads((ROOT / "build" / "sizing" / "classf_driver.json").read_text())
    core = record["classf_core"]
    return core.get("r_shunt", 1.2e3), core.get("c_shunt", 0.25e-12)


def test_shunt_is_in_the_plan(written):
    _, plan = written
    ohms, farads = shunt_values()
    resistor, capacitor = plan["r_shunt"], plan["c_shunt"]
    print(f"r_shunt {resistor}, c_shunt {capacitor}")
    assert resistor["kind"] == "rppd"
    assert resistor["w"] == 2.0
    assert resistor["segments"] % 2 == 0
    assert resistor["ohms"] == pytest.approx(ohms, rel=0.01, abs=0)
    assert capacitor["kind"] == "cmim"
    assert capacitor["w"] == capacitor["l"]
    assert capacitor["farads"] == pytest.approx(farads, rel=0.01, abs=0)


def test_shunt_runs_from_gate_to_vss(written):
    text, plan = written
    nodes = connections(text)
    segments = plan["r_shunt"]["segments"]
    names = [f"xr_shunt_{index}" for index in range(segments)]
    print("shunt: " + ", ".join(f"{name} {nodes[name]}" for name in names + ["xc_shunt"]))

    # Follow the segments from the gate to the middle node
    node = "gate"
    for name in names:
        first, second, bulk = nodes[name]
        assert first == node, f"{name} starts at {first}, not {node}"
        assert bulk == "VSS"
        node = second
    assert node not in ("gate", "VSS")
    assert nodes["xc_shunt"] == [node, "VSS"]

    # Check the middle node reaches nothing but the shunt
    users = sorted(name for name, pins in nodes.items() if node in pins)
    assert users == sorted([names[-1], "xc_shunt"]), users


def test_shunt_has_no_multiplier(written):
    text, _ = written
    found = instances(text)
    shunt = [key for key in found if key.startswith(("xr_shunt_", "xc_shunt"))]
    assert shunt
    for key in shunt:
        assert re.findall(r"\bm='([^']*)'", found[key][1]) == ["1"], found[key][1]


def test_record_sets_the_shunt(tmp_path):
    import subprocess

    generator = ROOT / ".venv-gen" / "bin" / "python"
    record = json.loads((ROOT / "build" / "sizing" / "classf_driver.json").read_text())
    record["classf_core"].update(r_shunt=2.4e3, c_shunt=0.4e-12)
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record))
    result = subprocess.run([str(generator), "generators/classf_core.py", "--record", str(path), "--out",
                             str(tmp_path / "core")], cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    assert result.returncode == 0

    # Check the new values reach both the plan and the netlist
    plan = json.loads((tmp_path / "core" / "devices.json").read_text())["devices"]
    assert plan["r_shunt"]["ohms"] == pytest.approx(2.4e3, rel=0.01, abs=0)
    assert plan["c_shunt"]["farads"] == pytest.approx(0.4e-12, rel=0.01, abs=0)
    text = (tmp_path / "core" / "classf_core.spice").read_text()
    line = instances(text)["xc_shunt"][1]
    assert f"w='{plan['c_shunt']['w']:g}u'" in line, line


def clamp_values():
    """Clamp and inverter sizes the record asks for, or the generator's own (um)."""
    record = json.loads((ROOT / "build" / "sizing" / "classf_driver.json").read_text())
    core = record["classf_core"]
    return {
        "clamp": (core.get("clamp_width", 20e-6) * 1e6, core.get("clamp_fingers", 8)),
        "inverter_nmos": (core.get("inverter_nmos_width", 0.5e-6) * 1e6, 1),
        "inverter_pmos": (core.get("inverter_pmos_width", 1e-6) * 1e6, 1),
    }


def test_clamp_and_inverter_are_in_the_plan(written):
    _, plan = written
    kinds = {"clamp": "nmos", "inverter_nmos": "nmos", "inverter_pmos": "pmos"}
    for name, (width, fingers) in clamp_values().items():
        device = plan[name]
        print(f"{name}: {device}")
        assert device["kind"] == kinds[name]
        assert device["w"] == pytest.approx(width, rel=1e-9, abs=0)
        assert device["l"] == plan["main"]["l"]
        assert device["ng"] == fingers


def test_inverter_drives_the_clamp_from_en(written):
    text, _ = written
    nodes = connections(text)
    found = instances(text)
    print("clamp: " + ", ".join(f"{name} {nodes[name]}" for name in ("xinverter_pmos", "xinverter_nmos", "xclamp")))

    # Check the inverter sits between VDD and VSS with EN on both gates
    assert found["xinverter_pmos"][0] == "sg13_lv_pmos"
    assert found["xinverter_nmos"][0] == "sg13_lv_nmos"
    pmos_drain, pmos_gate, pmos_source, pmos_bulk = nodes["xinverter_pmos"]
    nmos_drain, nmos_gate, nmos_source, nmos_bulk = nodes["xinverter_nmos"]
    assert pmos_gate == nmos_gate == "EN"
    assert (pmos_source, pmos_bulk) == ("VDD", "VDD")
    assert (nmos_source, nmos_bulk) == ("VSS", "VSS")
    assert pmos_drain == nmos_drain
    enb = pmos_drain
    assert enb not in ("EN", "VDD", "VSS", "gate")

    # Check ENB reaches the clamp's gate and nothing else
    users = sorted(name for name, pins in nodes.items() if enb in pins)
    assert users == ["xclamp", "xinverter_nmos", "xinverter_pmos"], users
    assert found["xclamp"][0] == "sg13_lv_nmos"
    assert nodes["xclamp"] == ["gate", enb, "VSS", "VSS"]


def test_clamp_is_the_only_new_load_on_the_gate(written):
    text, _ = written
    nodes = connections(text)
    on_gate = sorted(name for name, pins in nodes.items() if "gate" in pins)
    print(f"gate: {on_gate}")
    assert "xclamp" in on_gate
    assert not any(name.startswith("xinverter") for name in on_gate)


def test_clamp_and_inverter_have_no_multiplier(written):
    text, _ = written
    found = instances(text)
    for name in ("xclamp", "xinverter_nmos", "xinverter_pmos"):
        assert re.findall(r"\bm='([^']*)'", found[name][1]) == ["1"], found[name][1]


def test_record_sets_the_clamp(tmp_path):
    import subprocess

    generator = ROOT / ".venv-gen" / "bin" / "python"
    record = json.loads((ROOT / "build" / "sizing" / "classf_driver.json").read_text())
    record["classf_core"].update(clamp_width=12e-6, clamp_fingers=6, inverter_pmos_width=1.5e-6)
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record))
    result = subprocess.run([str(generator), "generators/classf_core.py", "--record", str(path), "--out",
                             str(tmp_path / "core")], cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    assert result.returncode == 0

    # Check the new sizes reach both the plan and the netlist
    plan = json.loads((tmp_path / "core" / "devices.json").read_text())["devices"]
    assert (plan["clamp"]["w"], plan["clamp"]["ng"]) == (12.0, 6)
    assert plan["inverter_pmos"]["w"] == 1.5
    found = instances((tmp_path / "core" / "classf_core.spice").read_text())
    assert "w='12u'" in found["xclamp"][1] and "ng='6'" in found["xclamp"][1], found["xclamp"][1]
    assert "w='1.5u'" in found["xinverter_pmos"][1], found["xinverter_pmos"][1]


# Spiral lines of both generators

SPIRAL_PARAMETER = re.compile(r"\b(w|s|d|nr_r|lind|freq)='([^']*)'")


def spiral_lines(text):
    """Parameters of every joined inductor instance, by instance name."""
    found = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if words and words[0].startswith("x") and "inductor" in words:
            found[words[0]] = dict(SPIRAL_PARAMETER.findall(line))
    return found


def microns(text):
    assert text.endswith("u"), text
    return float(text[:-1]) * 1e-6


def run_generator(script, record, out):
    import subprocess

    generator = ROOT / ".venv-gen" / "bin" / "python"
    result = subprocess.run([str(generator), f"generators/{script}", "--record", str(record), "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    return result


def test_spiral_lines_carry_their_own_drawn_inductance(tmp_path):
    from gorharmonic import spiral

    record = ROOT / "build" / "sizing" / "classf_driver.json"
    assert run_generator("spirals.py", record, tmp_path / "spirals").returncode == 0
    assert run_generator("classf_driver.py", record, tmp_path / "driver").returncode == 0
    texts = [path.read_text() for path in sorted((tmp_path / "spirals").glob("*.spice"))]
    texts.append((tmp_path / "driver" / "classf_driver.spice").read_text())

    # Derive lind again from each line's own w, s, d and nr_r
    count = 0
    for text in texts:
        for name, params in spiral_lines(text).items():
            assert "freq" not in params and set(params) == {"w", "s", "d", "nr_r", "lind"}, (name, params)
            shape = spiral.geometry(microns(params["w"]), microns(params["s"]), microns(params["d"]),
                                    int(params["nr_r"]))
            drawn = spiral.drawn_inductance(shape)
            written = float(params["lind"])
            print(f"{name}: lind {written:.7g} H, drawn {drawn:.7g} H")
            assert written == pytest.approx(drawn, rel=1e-6, abs=0), name
            assert len(params["lind"].split("E")[0].replace(".", "").lstrip("-")) == 7, params["lind"]
            count += 1
    assert count == 8


def test_spiral_cell_runs_in_ngspice(tmp_path):
    # Well below the ladder's corners the cell reads lind, so a lind that ngspice dropped would show
    import math

    from gorharmonic import device, spice

    record = ROOT / "build" / "sizing" / "classf_driver.json"
    assert run_generator("spirals.py", record, tmp_path / "spirals").returncode == 0
    lind = float(spiral_lines((tmp_path / "spirals" / "spiral_l1.spice").read_text())["xL1"]["lind"])
    frequency = 10e6
    deck = tmp_path / "ac.sp"
    deck.write_text(f"""* spiral_l1 at {frequency:g} Hz
{spice.corner_header(params={"rsh_tm2": 0.011, "rsh_tm1": 0.018})}.include {ROOT / "src" / "gorharmonic" / "models" / "inductor.spice"}
.include {tmp_path / "spirals" / "spiral_l1.spice"}
Iin 0 la dc 0 ac 1
Vss vss 0 dc 0
xcell la 0 vss spiral_l1
.control
set numdgt=12
ac lin 1 {frequency:g} {frequency:g}
let z_im = imag(v(la))
print z_im
.endc
.end
""")
    reactance = device.parse_printed(spice.run(deck, tmp_path))["z_im"]
    inductance = reactance / (2 * math.pi * frequency)
    print(f"spiral_l1 at {frequency / 1e6:g} MHz: {inductance * 1e9:.5f} nH against lind {lind * 1e9:.5f} nH")
    assert inductance == pytest.approx(lind, rel=1e-3, abs=0)


def test_geometry_the_pcell_would_not_draw_fails(tmp_path):
    record = json.loads((ROOT / "build" / "sizing" / "classf_driver.json").read_text())
    record["spirals"]["L2"]["s_m"] = 2.05e-6
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record))
    result = run_generator("classf_driver.py", path, tmp_path / "driver")
    assert result.returncode != 0 and "spirals.L2" in result.stderr and "below the inductor2 minimum" in result.stderr
    assert not (tmp_path / "driver" / "classf_driver.spice").exists()
    result = run_generator("spirals.py", path, tmp_path / "spirals")
    assert result.returncode != 0 and "L2" in result.stderr and "below the inductor2 minimum" in result.stderr
