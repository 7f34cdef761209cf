# ----------------------------------------------------------------------------
# test_training.py  Prebuilt link bench: digest, trust and fallback
# ----------------------------------------------------------------------------

import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import training  # noqa: E402

LANES = 18
PREBUILT_CODE = 11
FALLBACK_CODE = 22


# ----------------------------------------------------------------------------
# Source tree and stand-in binaries
# ----------------------------------------------------------------------------

@pytest.fixture
def tree(tmp_path):
    """A copy of the bench sources alone, as signoff copies the project."""
    root = tmp_path / "tree"
    for name in training.bench_sources(ROOT):
        relative = pathlib.Path(name).relative_to(ROOT)
        (root / relative).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(name, root / relative)
    return root


def stand_in(path, code):
    """A script that answers like the link bench, every lane at one code."""
    lanes = "\n".join(f"lane {lane} {code} {0 if lane in (7, 17) else 1} 0.000"
                      for lane in range(LANES))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"""#!/bin/sh
for arg in "$@"; do
  case "$arg" in +codes=*) codes="${{arg#+codes=}}" ;; esac
done
cat > "$codes" <<EOF
status LINKUP none
{lanes}
EOF
echo "result training checks 1 failures 0 unknown 0"
""")
    path.chmod(0o755)
    return path


@pytest.fixture
def prebuilt(tree, tmp_path, monkeypatch):
    """A prebuilt folder with a stand-in binary and a matching digest; the
    work-folder build is replaced by another stand-in that counts its calls."""
    folder = tmp_path / "build" / "logic"
    stand_in(folder / training.BINARY, PREBUILT_CODE)
    (folder / training.DIGEST).write_text("\n".join(training.expected_digest(folder, tree)) + "\n")
    monkeypatch.setattr(training, "ROOT", tree)
    monkeypatch.setattr(training, "PREBUILT", folder)

    builds = []

    def compile_here(workdir):
        builds.append(workdir)
        return [str(stand_in(pathlib.Path(workdir) / "verilator" / training.BINARY,
                             FALLBACK_CODE))]

    monkeypatch.setattr(training, "compile_verilator", compile_here)
    return folder, builds


def train(tmp_path):
    params = tmp_path / "model.params"
    params.write_text("# not read by the stand-in\n")
    workdir = tmp_path / "work"
    result = training.run_training(params, workdir)
    first = (workdir / "training.log").read_text().splitlines()[0]
    return result, first


def flip_byte(path, index=-2):
    data = bytearray(path.read_bytes())
    data[index] ^= 0x01
    path.write_bytes(bytes(data))


# ----------------------------------------------------------------------------
# Digest
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["model/lane_channel.sv", "rtl/sync_bit.sv",
                                  "benches/logic/link_bench.sv"])
def test_digest_follows_one_byte(tree, name):
    clean = training.source_digest(tree)
    flip_byte(tree / name)
    assert training.source_digest(tree) != clean
    flip_byte(tree / name)
    assert training.source_digest(tree) == clean


def test_digest_ignores_mtime(tree):
    clean = training.source_digest(tree)
    (tree / "rtl" / "sync_bit.sv").touch()
    assert training.source_digest(tree) == clean


def test_digest_holds_tool_and_options(tree, monkeypatch):
    clean = training.source_digest(tree)
    assert clean[0].startswith("verilator Verilator 5")
    assert clean[1] == "options " + " ".join(training.VERILATOR_OPTIONS)
    assert not any("-march" in option for option in training.VERILATOR_OPTIONS)
    monkeypatch.setattr(training, "VERILATOR_OPTIONS", training.VERILATOR_OPTIONS + ["-O3"])
    assert training.source_digest(tree) != clean


def test_digest_lists_every_source(tree):
    named = [line.split()[2] for line in training.source_digest(tree) if line.startswith("source ")]
    assert named == [pathlib.Path(name).relative_to(tree).as_posix()
                     for name in training.bench_sources(tree)]
    assert named[4] == "rtl/cerd2d_pkg.sv" and named[-1] == "benches/logic/link_bench.sv"


def test_make_rebuilds_on_every_source():
    done = subprocess.run(["make", "-pnq", "linkbench"], cwd=ROOT, capture_output=True, text=True)
    rules = [line for line in done.stdout.splitlines()
             if line.startswith("build/logic/link_bench.digest:")]
    assert len(rules) == 1, done.stderr
    prerequisites = set(rules[0].split(":", 1)[1].split())
    for name in training.bench_sources(ROOT):
        assert pathlib.Path(name).relative_to(ROOT).as_posix() in prerequisites


# ----------------------------------------------------------------------------
# Trust and fallback
# ----------------------------------------------------------------------------

def test_matching_prebuilt_is_used(prebuilt, tmp_path):
    folder, builds = prebuilt
    binary, reason = training.prebuilt_bench()
    assert binary == folder / training.BINARY and reason is None
    result, first = train(tmp_path)
    assert result["codes"][0] == PREBUILT_CODE and not builds
    assert first.startswith("bench: prebuilt") and result["bench"] == first


def stale_source(folder, tree):
    flip_byte(tree / "rtl" / "deskew_search.sv")


def stale_binary(folder, tree):
    flip_byte(folder / training.BINARY, index=20)


def missing_binary(folder, tree):
    (folder / training.BINARY).unlink()


def missing_digest(folder, tree):
    (folder / training.DIGEST).unlink()


def new_source(folder, tree):
    (tree / "rtl" / "zz_extra.sv").write_text("module zz_extra; endmodule\n")


@pytest.mark.parametrize("change", [stale_source, stale_binary, missing_binary,
                                    missing_digest, new_source])
def test_stale_prebuilt_is_not_used(prebuilt, tree, tmp_path, change):
    folder, builds = prebuilt
    change(folder, tree)
    binary, reason = training.prebuilt_bench()
    assert binary is None and reason
    result, first = train(tmp_path)
    assert result["codes"][0] == FALLBACK_CODE and len(builds) == 1
    assert first.startswith("bench: compiled in") and reason in first


def test_other_verilator_is_not_trusted(prebuilt, tmp_path, monkeypatch):
    folder, builds = prebuilt
    monkeypatch.setattr(training, "verilator_version", lambda: "Verilator 5.020 2024-01-01")
    result, first = train(tmp_path)
    assert result["codes"][0] == FALLBACK_CODE and "Verilator 5.020" in first


@pytest.mark.parametrize("garble", [
    lambda text: "",
    lambda text: text.replace("source ", "source  ", 1),
    lambda text: text[:len(text) // 2],
    lambda text: text.replace("binary ", "binary 0", 1),
    lambda text: text + "source\n",
    lambda text: "\n".join(reversed(text.splitlines())) + "\n",
    lambda text: "\n".join(line for line in text.splitlines() if "rtl/sideband.sv" not in line),
    lambda text: text + text.splitlines()[3] + "\n",
])
def test_garbled_digest_falls_back(prebuilt, tmp_path, garble):
    folder, builds = prebuilt
    digest = folder / training.DIGEST
    digest.write_text(garble(digest.read_text()))
    binary, reason = training.prebuilt_bench()
    assert binary is None and str(digest) in reason
    result, first = train(tmp_path)
    assert result["codes"][0] == FALLBACK_CODE and len(builds) == 1


def test_undecodable_digest_falls_back(prebuilt, tmp_path):
    folder, builds = prebuilt
    (folder / training.DIGEST).write_bytes(b"\xff\xfe\x00verilator\n")
    binary, reason = training.prebuilt_bench()
    assert binary is None and "unreadable" in reason


# ----------------------------------------------------------------------------
# Build for make
# ----------------------------------------------------------------------------

def test_failed_build_leaves_nothing_to_trust(prebuilt, tree, monkeypatch):
    folder, _ = prebuilt
    stale_source(folder, tree)

    def verilator_fails(command, cwd, log, note=None):
        raise training.TrainingError("verilator exited 1: stand-in")

    monkeypatch.setattr(training, "run", verilator_fails)
    with pytest.raises(training.TrainingError):
        training.build_prebuilt(folder, tree)
    assert not (folder / training.DIGEST).exists()
    assert not (folder / training.BINARY).exists()


def test_matching_build_is_kept(prebuilt, tree, monkeypatch):
    folder, _ = prebuilt
    monkeypatch.setattr(training, "run", lambda *args, **kwargs: pytest.fail("rebuilt"))
    assert "kept" in training.build_prebuilt(folder, tree)
    assert training.prebuilt_bench(folder, tree)[0] == folder / training.BINARY
