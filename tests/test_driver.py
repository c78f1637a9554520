# Whole driver: netlist, drive and transient bench

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from gorharmonic import device, lindcheck, sizing, spice, spiral, tran
from gorharmonic.choice import choice_path, read_choice

ROOT = Path(__file__).resolve().parent.parent
DRIVER = ROOT / "build" / "classf_driver"
RECORD = ROOT / "build" / "sizing" / "classf_driver.json"
LIMITS = ROOT / "signoff" / "classf_driver.limits.toml"
PENDING = ROOT / "signoff" / "pending"
GENERATOR = ROOT / ".venv-gen" / "bin" / "python"
MODEL = ROOT / "src" / "gorharmonic" / "models" / "inductor.spice"
KINDS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim", "inductor", "classf_core"}

# Agreement of the sizing's estimate with the transient at both ends of the candidate list
ESTIMATE_DB = 1.5
ESTIMATE_DC = 0.10


def instances(text, cell):
    """Instance name, pins and model of every instance of one subcircuit."""
    joined = re.sub(r"\n\+", " ", text)
    found, inside = {}, False
    for line in joined.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            plain = [word for word in words if "=" not in word]
            found[words[0].lower()] = (words, plain[-1])
    return found


@pytest.fixture(scope="module")
def written():
    netlist = DRIVER / "classf_driver.spice"
    assert netlist.exists(), "run make netlist first"
    print(f"reading {netlist}")
    return netlist.read_text(), json.loads((DRIVER / "elements.json").read_text()), json.loads(RECORD.read_text())


def corner_header(name, folder, vdd=1.2):
    corner = next(corner for corner in device.locked_corners(LIMITS) if corner.name == name)
    path = folder / f"{name}.spice"
    path.write_text(spice.corner_header(corner.process, corner.res, corner.cap, corner.temp, vdd, dict(corner.params))
                    + f".include {MODEL}\n")
    return path


def bench(netlist, record, folder, corner="tt", form="short", vdd=1.2, emf=None):
    """Run the tran bench as signoff does and return its figures; without an EMF it reads the drive file."""
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, "benches/tran.py", "--header", str(corner_header(corner, folder, vdd)), "--netlist",
               str(netlist), "--dir", str(folder), "--record", str(record), "--form", form, "--vdd", str(vdd)]
    if emf is not None:
        command += ["--emf", repr(emf)]
    print(f"tran at {corner}, {form} form, VDD {vdd} V")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stderr
    return device.parse_printed(result.stdout)


# Netlist from the record

def test_driver_ports_and_elements(written):
    text, elements, record = written
    assert re.search(r"\.SUBCKT classf_driver\s*\n\+ RF_IN RF_OUT VDD_PA VDD EN VSS", text)
    found = instances(text, "classf_driver")
    print("classf_driver instances: " + ", ".join(sorted(found)))
    assert set(found) == {"xcore", "xl1", "xl2", "xl3", "xlm", "xc1", "xc2", "xc3", "xcl", "xbypass_0", "xbypass_1"}

    # Every spiral carries the record's geometry and the drawn inductance of that geometry
    for role in ("L1", "L2", "L3", "LM"):
        words, _ = found[f"x{role.lower()}"]
        geometry = record["spirals"][role]
        line = " ".join(words)
        for key in ("w", "s", "d"):
            assert f"{key}='{geometry[f'{key}_m'] * 1e6:.4f}".rstrip("0").rstrip(".") in line, (role, key, line)
        assert f"nr_r='{geometry['nr_r']}'" in line and "freq" not in line
        params = lindcheck.parameters(words[5:])
        lind = spiral.drawn_inductance(spiral.geometry(*(lindcheck.number(params[key], key) for key in "wsd"),
                                                       geometry["nr_r"]))
        print(f"{role}: lind {params['lind']}, drawn {lind * 1e9:.7g} nH")
        assert lindcheck.number(params["lind"], "lind") == pytest.approx(lind, rel=1e-6, abs=0), (role, line)
        assert words[1:4] == [elements["spirals"][role]["p"], elements["spirals"][role]["m"], "VSS"]

    # Each MIM lies within its kit grid of the record's value
    for name, key in (("c1", "c1_f"), ("c2", "c2_f"), ("c3", "c3_f"), ("cl", "cl_f")):
        assert elements["mims"][name]["farads"] == pytest.approx(record["network"][key], rel=0.005, abs=0), name
    bypass = sum(mim["farads"] for name, mim in elements["mims"].items() if name.startswith("bypass"))
    assert bypass == pytest.approx(record["bypass_f"], rel=0.005, abs=0)


def test_no_ideal_element_and_no_multiplier(written):
    text, _, _ = written
    models = set()
    for cell in ("classf_driver", "classf_core"):
        for name, (words, model) in instances(text, cell).items():
            models.add(model)
            assert "m='1'" in " ".join(words) or model in ("inductor", "classf_core"), (cell, name)
    print(f"models used: {sorted(models)}")
    assert models <= KINDS
    for line in re.sub(r"\n\+", " ", text).splitlines():
        assert not re.match(r"^\s*[rclvibegfhk]\w*\s", line, re.IGNORECASE) or line.lower().startswith(
            (".", "*")), f"primitive element in the block: {line}"


def test_record_without_the_drive_parts_fails(tmp_path, written):
    _, _, record = written
    for key in ("bypass_f", "spirals", "classf_core"):
        broken = {name: value for name, value in record.items() if name != key}
        path = tmp_path / f"without_{key}.json"
        path.write_text(json.dumps(broken))
        result = subprocess.run([str(GENERATOR), "generators/classf_driver.py", "--record", str(path), "--out",
                                 str(tmp_path / key)], cwd=ROOT, capture_output=True, text=True, timeout=300)
        print(f"without {key}: {result.stderr.strip()}")
        assert result.returncode != 0 and key in result.stderr
        assert not (tmp_path / key / "classf_driver.spice").exists()


# Source EMF

def test_drive_in_the_record(written):
    _, _, record = written
    drive = record["drive"]
    print(f"EMF {drive['emf_v']:.4f} V, gain {drive['gate_gain']:.4f}, {drive['available_dbm']:.2f} dBm available")
    assert drive["emf_v"] == pytest.approx(drive["gate_amplitude_v"] / drive["gate_gain"], rel=1e-12, abs=0)
    assert drive["available_dbm"] == pytest.approx(10 * math.log10(drive["emf_v"] ** 2 / 400 / 1e-3), rel=1e-12)
    assert drive["gate_amplitude_v"] == record["design"]["device"]["gate_amplitude"]


@pytest.fixture(scope="module")
def typical(written, tmp_path_factory):
    # The schematic at the EMF of the sizing's AC run; the drive file's EMF is closed on the extracted driver
    return bench(DRIVER / "classf_driver.spice", RECORD, tmp_path_factory.mktemp("tran_tt"),
                 emf=written[2]["drive"]["emf_v"])


def test_gate_amplitude_in_the_transient(typical, written):
    # The AC run that set the starting EMF and the large-signal transient on the schematic at tt are two
    # simulations of the gate
    _, _, record = written
    print(f"gate amplitude {typical['vgate_amp_v']:.4f} V in the transient, "
          f"{record['drive']['gate_amplitude_v']} V asked of the AC run")
    assert typical["vgate_amp_v"] == pytest.approx(record["drive"]["gate_amplitude_v"], rel=0.05, abs=0)
    assert typical["pavail_dbm"] == pytest.approx(record["drive"]["available_dbm"], abs=1e-3)


def test_short_form_against_a_420_cycle_run(typical, tmp_path):
    reference = bench(DRIVER / "classf_driver.spice", RECORD, tmp_path, form="reference",
                      emf=json.loads(RECORD.read_text())["drive"]["emf_v"])
    change = abs(typical["pdc_uw"] - reference["pdc_uw"]) / reference["pdc_uw"]
    print(f"DC power {typical['pdc_uw']:.3f} uW short, {reference['pdc_uw']:.3f} uW over 420 cycles, "
          f"{100 * change:.3f} %; output {typical['pout_dbm']:.3f} and {reference['pout_dbm']:.3f} dBm")
    assert change <= 0.001
    assert typical["window_change_pct"] <= 0.1


def test_bench_fails_on_a_netlist_without_the_main_fingers(tmp_path, written):
    text, _, _ = written
    broken = tmp_path / "broken.spice"
    broken.write_text(text.replace("sg13_lv_nmos\n+ w='" + f"{written[2]['device']['width_m'] * 1e6:g}",
                                   "sg13_lv_pmos\n+ w='" + f"{written[2]['device']['width_m'] * 1e6:g}", 1))
    assert broken.read_text() != text
    result = subprocess.run([sys.executable, "benches/tran.py", "--header", str(corner_header("tt", tmp_path)),
                             "--netlist", str(broken), "--dir", str(tmp_path / "run"), "--record", str(RECORD)],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(result.stderr.strip())
    assert result.returncode != 0 and "DRAIN" in result.stderr


# The estimate against the transient at both ends of the candidate list

def pending_rows():
    rows = {}
    for line in PENDING.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows[key] = reason.strip()
    return rows


@pytest.mark.parametrize("end", ["first", "last"])
def test_estimate_against_the_transient(end, tmp_path):
    # The sizing's estimate ranks pairs only; a miss stands as a row of signoff/pending with its figure
    design = sizing.load_design()
    standing = [(supply, r_load) for supply in design.supplies for r_load in design.candidates if r_load >= 150.0]
    # The last end is the last pair that the sizing lets stand (500 ohm misses the sized network's 3f0 row)
    record = tmp_path / "record.json"
    for supply, r_load in (standing if end == "first" else reversed(standing)):
        sized = subprocess.run([sys.executable, "-m", "gorharmonic.cli", "size", "--supply", str(supply),
                                "--r-load", str(r_load), "--out", str(record), "--jobs", "2", "--corners",
                                str(LIMITS)], cwd=ROOT, capture_output=True, text=True, timeout=900)
        if sized.returncode == 0:
            break
        assert sized.returncode == 1 and "refused" in sized.stdout, sized.stderr
        print(f"{supply:g} V, {r_load:g} ohm refused: {sized.stderr.strip()}")
    assert sized.returncode == 0, sized.stderr
    written = subprocess.run([str(GENERATOR), "generators/classf_driver.py", "--record", str(record), "--out",
                              str(tmp_path)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert written.returncode == 0, written.stderr
    row = json.loads(record.read_text())["candidates"][0]

    # Drive each pair's schematic at the EMF of its own record, since the drive file is closed on another
    emf = json.loads(record.read_text())["drive"]["emf_v"]
    output = bench(tmp_path / "classf_driver.spice", record, tmp_path / "hot", corner="ss_wcs_hot", emf=emf)
    power = bench(tmp_path / "classf_driver.spice", record, tmp_path / "cold", corner="ff_wcs_cold", vdd=1.26,
                  emf=emf)
    output_error = row["output_dbm"] - output["pout_dbm"]
    power_error = row["dc_power_w"] * 1e6 / power["pdc_uw"] - 1
    figure = (f"{supply:g} V, {r_load:g} ohm: output {row['output_dbm']:.2f} dBm estimated, "
              f"{output['pout_dbm']:.2f} dBm in the transient at ss_wcs_hot ({output_error:+.2f} dB); DC power "
              f"{row['dc_power_w'] * 1e6:.0f} uW estimated, {power['pdc_uw']:.0f} uW at ff_wcs_cold with the supplies "
              f"5 % high ({100 * power_error:+.1f} %)")
    print(figure)
    key = f"gorharmonic:size:estimate_{end}"
    rows = pending_rows()
    if abs(output_error) <= ESTIMATE_DB and abs(power_error) <= ESTIMATE_DC:
        assert key not in rows, f"{key}: the estimate holds, so its row must go"
        return
    assert key in rows, f"{key}: the estimate misses and signoff/pending has no row for it: {figure}"
    for word in (f"{output_error:+.2f} dB", f"{100 * power_error:+.1f} %"):
        assert word in rows[key], f"{key}: its row does not state {word}: {rows[key]}"


# Choice of make choose

def test_stale_choice_file_fails(tmp_path):
    design = tmp_path / "classf_driver.toml"
    design.write_bytes((ROOT / "designs" / "classf_driver.toml").read_bytes())
    choice = choice_path(design)
    choice.write_text('# Written by make choose\ndesign_sha256 = "0123456789abcdef"\n'
                      "[chosen]\nsupply_v = 0.4\nr_load_ohm = 150\n")
    result = subprocess.run([sys.executable, "-m", "gorharmonic.cli", "size", "--design", str(design), "--out",
                             str(tmp_path / "record.json"), "--corners", str(LIMITS)], cwd=ROOT, capture_output=True,
                            text=True, timeout=300)
    print(result.stderr.strip())
    assert result.returncode == 2
    assert "was made for another version" in result.stderr and "make choose" in result.stderr


def test_choice_file_names_its_pair(tmp_path):
    design = tmp_path / "classf_driver.toml"
    design.write_bytes((ROOT / "designs" / "classf_driver.toml").read_bytes())
    choice_path(design).write_text(f'# Written by make choose\ndesign_sha256 = "{sizing.digest(design)}"\n'
                                          "[chosen]\nsupply_v = 0.45\nr_load_ohm = 200\n")
    found = read_choice(design)
    assert (found["supply_v"], found["r_load_ohm"]) == (0.45, 200.0)

    # A choice without its pair is refused
    choice_path(design).write_text(f'design_sha256 = "{sizing.digest(design)}"\n[chosen]\nsupply_v = 0.45\n')
    with pytest.raises(sizing.SizingError, match="names no chosen"):
        read_choice(design)


def test_committed_choice_matches_the_design():
    design = ROOT / "designs" / "classf_driver.toml"
    choice = choice_path(design)
    assert choice.exists(), "run make choose"
    assert choice.read_text().startswith("# Written by make choose")
    found = read_choice(design)
    print(f"choice: {found['supply_v']} V, {found['r_load_ohm']} ohm, {len(found['table'])} candidates")
    assert len(found["table"]) == len(sizing.load_design(design).supplies) * len(sizing.load_design(design).candidates)


# The drain and net benches as each other's second simulation

def test_drain_against_net_at_tt(tmp_path):
    # The transient de-embedded by C_dev and the AC run with the device replaced by C_dev see the same network
    header = corner_header("tt", tmp_path)
    drain = subprocess.run([sys.executable, "benches/tran.py", "--header", str(header), "--netlist",
                            str(DRIVER / "classf_driver.spice"), "--dir", str(tmp_path / "drain"), "--record",
                            str(RECORD), "--drain", "--corner", "tt", "--emf",
                            repr(json.loads(RECORD.read_text())["drive"]["emf_v"])], cwd=ROOT, capture_output=True,
                           text=True,
                           timeout=600)
    assert drain.returncode == 0, drain.stderr
    net = subprocess.run([sys.executable, "benches/net.py", "--header", str(header), "--netlist",
                          str(DRIVER / "classf_driver.spice"), "--dir", str(tmp_path / "net"), "--record", str(RECORD),
                          "--corner", "tt"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert net.returncode == 0, net.stderr
    transient, ac = device.parse_printed(drain.stdout), device.parse_printed(net.stdout)
    assert (tmp_path / "drain" / "drain.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    for order in (1, 3):
        magnitude = transient[f"drain_z{order}_ohm"] / ac[f"z{order}_ohm"] - 1
        turn = transient[f"drain_z{order}_phase_deg"] - ac[f"z{order}_phase_deg"]
        print(f"Z at {order} f0: drain {transient[f'drain_z{order}_ohm']:.2f} ohm at "
              f"{transient[f'drain_z{order}_phase_deg']:.2f} deg, net {ac[f'z{order}_ohm']:.2f} ohm at "
              f"{ac[f'z{order}_phase_deg']:.2f} deg")
        assert abs(magnitude) <= 0.10 and abs(turn) <= 10.0


def test_net_bench_needs_the_corner_in_the_record(tmp_path):
    result = subprocess.run([sys.executable, "benches/net.py", "--header", str(corner_header("tt", tmp_path)),
                             "--netlist", str(DRIVER / "classf_driver.spice"), "--dir", str(tmp_path / "net"),
                             "--record", str(RECORD), "--corner", "nocorner"], cwd=ROOT, capture_output=True,
                            text=True, timeout=300)
    print(result.stderr.strip())
    assert result.returncode != 0 and "no C_dev at corner 'nocorner'" in result.stderr


def test_choice_carries_the_stabiliser(tmp_path):
    design = tmp_path / "classf_driver.toml"
    design.write_bytes((ROOT / "designs" / "classf_driver.toml").read_bytes())
    head = f'# Written by make choose\ndesign_sha256 = "{sizing.digest(design)}"\n[chosen]\nsupply_v = 0.5\nr_load_ohm = 300\n'
    choice_path(design).write_text(head + "[stabiliser]\nr_shunt_ohm = 1800\nc_shunt_f = 2.5e-13\n")
    found = read_choice(design)
    assert found["stabiliser"]["r_shunt_ohm"] == 1800 and found["stabiliser"]["c_shunt_f"] == 2.5e-13

    # A stabiliser without a usable value is refused
    for broken in ("r_shunt_ohm = -1\nc_shunt_f = 2.5e-13\n", "c_shunt_f = 2.5e-13\n", "r_shunt_ohm = 1800\n"):
        choice_path(design).write_text(head + "[stabiliser]\n" + broken)
        with pytest.raises(sizing.SizingError, match="no usable stabiliser"):
            read_choice(design)


def test_choice_carries_the_l3_scale_and_the_clamp(tmp_path):
    design = tmp_path / "classf_driver.toml"
    design.write_bytes((ROOT / "designs" / "classf_driver.toml").read_bytes())
    head = (f'# Written by make choose\ndesign_sha256 = "{sizing.digest(design)}"\n[chosen]\nsupply_v = 0.5\n'
            "r_load_ohm = 300\n")
    choice_path(design).write_text(head + "l3_scale = 0.95\n[clamp]\nclamp_width_m = 4e-5\nclamp_fingers = 16\n")
    found = read_choice(design)
    print(f"choice: L3 x {found['l3_scale']}, clamp {found['clamp']}")
    assert found["l3_scale"] == 0.95 and found["clamp"] == {"clamp_width": 4e-5, "clamp_fingers": 16}

    # An L3 scale past its range, or a clamp without a usable width or an even finger count, is refused
    for broken, message in (("l3_scale = 0.7\n", "chosen.l3_scale = 0.7 lies outside"),
                            ("l3_scale = true\n", "not a number"),
                            ("[clamp]\nclamp_width_m = -4e-5\nclamp_fingers = 16\n", "clamp.clamp_width_m"),
                            ("[clamp]\nclamp_width_m = 4e-5\nclamp_fingers = 15\n", "clamp.clamp_fingers"),
                            ("[clamp]\nclamp_fingers = 16\n", "clamp.clamp_width_m")):
        choice_path(design).write_text(head + broken)
        with pytest.raises(sizing.SizingError, match=message):
            read_choice(design)


def test_record_holds_the_clamp_and_l3_scale_of_the_choice(written):
    _, _, record = written
    choice = read_choice(ROOT / "designs" / "classf_driver.toml")
    print(f"record: clamp {record['clamp']}, L3 x {record['network']['l3_scale']}")
    assert record["clamp"]["sized_by"] == "make choose"
    assert record["classf_core"]["clamp_width"] == choice["clamp"]["clamp_width"] == record["clamp"]["clamp_width"]
    assert record["classf_core"]["clamp_fingers"] == choice["clamp"]["clamp_fingers"]
    assert record["network"]["l3_scale"] == choice["l3_scale"]


def test_record_holds_the_stabiliser_of_the_choice(written):
    _, _, record = written
    choice = read_choice(ROOT / "designs" / "classf_driver.toml")
    stabiliser = record["stabiliser"]
    print(f"stabiliser: {stabiliser}")
    assert stabiliser["sized_by"] == "make choose"
    assert record["classf_core"]["r_shunt"] == choice["stabiliser"]["r_shunt_ohm"] == stabiliser["r_shunt_ohm"]
    assert record["classf_core"]["c_shunt"] == choice["stabiliser"]["c_shunt_f"]
    assert stabiliser["mu_min"] >= 1 and stabiliser["k_at_dip"] >= 1.05 and stabiliser["delta_max"] <= 1
