"""Release library and CI sample: digest, commit and cell lists"""

import hashlib
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from ugra import cli, flow
from ugra.checks.checks import CheckError
from ugra.checks.release import check_release, header_comment
from ugra.kit import libheader
from ugra.kit.kit import KitError, read_cell_list, resolve_cell
from ugra.liberty import liberty, library

from test_verdicts import CELLS, build, gate  # noqa: F401

ROOT = Path(__file__).resolve().parents[1]
RELEASE = ROOT / "lib" / "ugra_tt.lib"
SAMPLE = ROOT / "lib" / "ugra_ci.lib"
SAMPLE_CELLS = ROOT / "lib" / "ugra_ci.cells"
def digest_of(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


# The committed libraries

def test_committed_release_names_the_committed_sample():
    found = check_release(RELEASE, SAMPLE)
    print(f"{RELEASE.name} written at {found.commit}, sample SHA-256 {found.digest}")
    assert found.digest == digest_of(SAMPLE)


def test_both_configurations_include_the_locked_limits():
    for name in ("ugra.toml", "ugra_ci.toml"):
        configuration = tomllib.loads((ROOT / "signoff" / name).read_text())
        assert configuration.get("include") == "signoff/ugra.limits.toml", name


def test_signoff_judges_the_cells_of_each_library():
    sample = tomllib.loads((ROOT / "signoff" / "ugra_ci.toml").read_text())
    release = tomllib.loads((ROOT / "signoff" / "ugra.toml").read_text())
    listed = [resolve_cell(name) for name in read_cell_list(SAMPLE_CELLS)]
    written = re.findall(r'^    cell \("([^"]+)"\)', RELEASE.read_text(), flags=re.MULTILINE)
    print(f"sample {listed}, release {written}")
    assert sample["library"]["cells"] == listed
    assert release["library"]["cells"] == written
    assert set(listed) <= set(written)
    assert re.findall(r'^    cell \("([^"]+)"\)', SAMPLE.read_text(), flags=re.MULTILINE) == listed


# A sample and a release written from one store

def git(folder: Path, *arguments: str) -> str:
    return subprocess.run(["git", "-c", "user.name=ugra", "-c", "user.email=ugra@localhost", *arguments],
                          cwd=folder, capture_output=True, text=True, check=True, timeout=60).stdout.strip()


def write_release(gate, commit, out=None):
    return flow.build_library(gate["kit"], list(CELLS), "quad", out or gate["release"], "local", gate["pending"],
                                 gate["store"], gate["verdicts"], full=True, sample=gate["sample"], commit=commit)[0]


@pytest.fixture
def pair(gate):
    """The gate's store in a git clone of its own, with a CI sample and a release written from it."""
    folder = gate["out"].parent.parent
    (folder / ".gitignore").write_text("build/\nlib/\npending\n")
    git(folder, "init", "-q")
    (folder / "tracked.txt").write_text("one\n")
    git(folder, "add", ".gitignore", "tracked.txt")
    git(folder, "commit", "-q", "-m", "first")
    gate["head"] = git(folder, "rev-parse", "HEAD")
    gate["sample"], _, _ = build(gate)
    gate["release"] = gate["out"].parent / "release.lib"
    write_release(gate, gate["head"])
    return gate


def changed_copy(path: Path, old: str, new: str) -> Path:
    text = path.read_text()
    assert text.count(old) >= 1, old
    copy = path.with_name(f"changed_{path.name}")
    copy.write_text(text.replace(old, new, 1))
    return copy


def test_release_names_its_commit_and_the_sample_it_was_given(pair):
    print("\n".join(header_comment(pair["release"])))
    found = check_release(pair["release"], pair["sample"])
    print(f"{found.values} values of {found.cells} compared")
    assert found.commit == pair["head"] and found.digest == digest_of(pair["sample"])
    assert found.cells == tuple(CELLS.values()) and found.values > 100
    assert "`ugra lib --method quad --variation local --full`" in pair["release"].read_text()


def test_release_with_another_digest_fails(pair):
    named = digest_of(pair["sample"])
    other = hashlib.sha256(b"another sample").hexdigest()
    with pytest.raises(CheckError, match=f"written with a sample of {other}"):
        check_release(changed_copy(pair["release"], named, other), pair["sample"])


def test_copy_of_the_committed_release_with_another_digest_fails(tmp_path):
    text = RELEASE.read_text()
    named = digest_of(SAMPLE)
    assert named in text
    changed = tmp_path / "ugra_tt.lib"
    changed.write_text(text.replace(named, named[::-1]))
    with pytest.raises(CheckError, match="run `make run` to write both libraries again"):
        check_release(changed, SAMPLE)


def test_sample_that_moved_fails(pair):
    sample = changed_copy(pair["sample"], "NLDM tables are nominal runs", "NLDM tables are nominal runs again")
    with pytest.raises(CheckError, match="was written with a sample of"):
        check_release(pair["release"], sample)


@pytest.mark.parametrize("digest, commit, message", [
    (None, "HEAD", "expected one line of the CI sample's SHA-256"),
    ("", "HEAD", "SHA-256 is given as ''"),
    ("1234", "HEAD", "SHA-256 is given as '1234'"),
    ("SAMPLE", None, "expected one line naming the commit"),
    ("SAMPLE", "HEAD with uncommitted changes", "not as a clean commit"),
    ("SAMPLE", "HEAD12", "not as a clean commit"),
])
def test_garbled_release_header_fails(pair, digest, commit, message):
    lines = pair["release"].read_text().splitlines(keepends=True)
    kept = []
    for line in lines:
        if library.SAMPLE_DIGEST in line:
            if digest is None:
                continue
            line = line.replace(digest_of(pair["sample"]), digest_of(pair["sample"]) if digest == "SAMPLE" else digest)
        elif library.RELEASE_LINE in line:
            if commit is None:
                continue
            line = line.replace(pair["head"], commit.replace("HEAD", pair["head"][:12] if commit == "HEAD12"
                                                             else pair["head"]))
        kept.append(line)
    garbled = pair["release"].with_name("garbled.lib")
    garbled.write_text("".join(kept))
    with pytest.raises(CheckError, match=re.escape(message)):
        check_release(garbled, pair["sample"])


def test_two_digest_lines_fail(pair):
    line = next(line for line in pair["release"].read_text().splitlines() if library.SAMPLE_DIGEST in line)
    with pytest.raises(CheckError, match="found 2"):
        check_release(changed_copy(pair["release"], line, f"{line}\n{line}"), pair["sample"])


def test_missing_files_and_open_comment_fail(pair, tmp_path):
    with pytest.raises(CheckError, match="does not exist"):
        check_release(tmp_path / "absent.lib", pair["sample"])
    with pytest.raises(CheckError, match="does not exist"):
        check_release(pair["release"], tmp_path / "absent.lib")
    never_closed = tmp_path / "never_closed.lib"
    never_closed.write_text("/*\n * never closed\n")
    with pytest.raises(CheckError, match="never ends"):
        header_comment(never_closed)
    bare = tmp_path / "bare.lib"
    bare.write_text('library ("x") {\n}\n')
    with pytest.raises(CheckError, match="does not open with a header comment"):
        header_comment(bare)


# The release holds the sample's values

def test_release_with_one_value_changed_fails(pair):
    setup, _ = pair["cells"]["nand2"]
    arc = setup.arcs[1]
    _, _, values = liberty.read_table(pair["release"], setup.cell.name, arc.related_pin, arc.pin, "cell_fall")
    written = liberty.number(values[2][1] / 1e-9)
    changed = changed_copy(pair["release"], f"{written}, ", f"{liberty.number(values[2][1] / 1e-9 * 1.001)}, ")
    with pytest.raises(CheckError, match="come from different runs"):
        check_release(changed, pair["sample"])


def test_release_with_one_sigma_changed_fails(pair):
    text = pair["release"].read_text()
    start = text.index("ocv_sigma_cell_rise")
    values = re.search(r'values \( \\\s*"([0-9.e+-]+),', text[start:])
    first = values.group(1)
    changed = pair["release"].with_name("changed.lib")
    changed.write_text(text[:start] + text[start:].replace(f'"{first},', f'"{liberty.number(float(first) * 0.999)},', 1))
    with pytest.raises(CheckError, match="ocv_sigma_cell_rise at \\(0,0\\)"):
        check_release(changed, pair["sample"])


def test_release_without_a_sample_cell_fails(pair):
    path = write_release(pair, pair["head"], pair["release"].with_name("inverter_only.lib"))
    text = path.read_text()
    start = text.index(f'    cell ("{CELLS["nand2"]}")')
    path.write_text(text[:start] + "}\n")
    with pytest.raises(CheckError, match=f"has no cell {CELLS['nand2']}"):
        check_release(path, pair["sample"])


def test_release_without_a_sample_index_fails(pair):
    setup, _ = pair["cells"]["inv1"]
    index = liberty.number(setup.arcs[0].index_2[1] / 1e-12)
    changed = changed_copy(pair["release"], f'index_2 ("{liberty.number(setup.arcs[0].index_2[0] / 1e-12)}, {index},',
                           f'index_2 ("{liberty.number(setup.arcs[0].index_2[0] / 1e-12)}, {index}1,')
    with pytest.raises(CheckError, match="the release has no index at"):
        check_release(changed, pair["sample"])


# Writing a release

def test_release_of_a_changed_tree_is_refused(pair):
    folder = pair["out"].parent.parent
    (folder / "tracked.txt").write_text("two\n")
    with pytest.raises(library.StoreError, match="the tree differs from"):
        write_release(pair, pair["head"])
    (folder / "tracked.txt").write_text("one\n")
    (folder / "untracked.py").write_text("\n")
    with pytest.raises(library.StoreError, match="untracked.py"):
        write_release(pair, pair["head"])


def test_release_after_head_moved_is_refused(pair):
    folder = pair["out"].parent.parent
    (folder / "tracked.txt").write_text("two\n")
    git(folder, "commit", "-q", "-am", "second")
    with pytest.raises(library.StoreError, match=f"the run started at commit {pair['head']} and HEAD is now"):
        write_release(pair, pair["head"])


def test_release_outside_a_git_clone_fails(gate, tmp_path):
    gate["sample"], _, _ = build(gate)
    gate["release"] = gate["out"].parent / "release.lib"
    with pytest.raises(library.StoreError, match="git cannot give it"):
        write_release(gate, "0" * 40)


def test_sample_without_full_or_commit_is_refused(pair):
    with pytest.raises(library.StoreError, match="written on whole grids"):
        flow.build_library(pair["kit"], list(CELLS), "quad", pair["out"], "local", pair["pending"],
                              pair["store"], pair["verdicts"], sample=pair["sample"], commit=pair["head"])
    with pytest.raises(library.StoreError, match="none was given"):
        write_release(pair, None)


def test_sample_holds_no_release_lines(pair):
    comment = header_comment(pair["sample"])
    assert not any(library.SAMPLE_DIGEST in line or library.RELEASE_LINE in line for line in comment)


# The CI sample's cell list

def test_committed_cell_list_is_the_sample():
    assert read_cell_list(SAMPLE_CELLS) == ["inv1", "nand2", "dfxtp"]


@pytest.mark.parametrize("text, message", [
    ("", "lists no cell"),
    ("# only a comment\n", "lists no cell"),
    ("inv1 nand2\n", "expected one cell name"),
    ("inv1\ninv9\n", "'inv9' is not a short cell name"),
    ("inv1\nsky130_fd_sc_hd__nand2_1\n", "'sky130_fd_sc_hd__nand2_1' is not a short cell name"),
    ("inv1\nnand2\ninv1\n", "lists inv1 twice"),
])
def test_garbled_cell_list_fails(tmp_path, text, message):
    path = tmp_path / "cells"
    path.write_text(text)
    with pytest.raises(KitError, match=message):
        read_cell_list(path)


def test_missing_cell_list_fails(tmp_path):
    with pytest.raises(KitError, match="does not exist"):
        read_cell_list(tmp_path / "cells")


def test_cell_list_with_a_cell_the_store_lacks_names_it(gate, capsys):
    listing = gate["out"].parent.parent / "sample.cells"
    listing.write_text("inv1\nnand2\ndfxtp\n")
    code = cli.main(["lib", "--method", "quad", "--out", str(gate["out"]), "--cells-from", str(listing),
                     "--pending", str(gate["pending"])])
    error = capsys.readouterr().err
    print(error)
    assert code == 2
    assert (f"{listing} names dfxtp, which the store cannot give: no grid for dfxtp: run `ugra char dfxtp` first"
            in error)
    assert not gate["out"].exists()


def test_cell_list_of_stored_cells_is_written(gate, capsys, monkeypatch):
    listing = gate["out"].parent.parent / "sample.cells"
    listing.write_text("nand2\ninv1\n")
    reads = []
    real = libheader.read_cell
    monkeypatch.setattr(libheader, "read_cell", lambda path, name: reads.append(name) or real(path, name))
    code = cli.main(["lib", "--method", "quad", "--out", str(gate["out"]), "--cells-from", str(listing),
                     "--pending", str(gate["pending"])])
    print(capsys.readouterr().out)
    print(f"reads {reads}")
    assert code == 0
    assert reads == [CELLS["nand2"], CELLS["inv1"]]
    assert re.findall(r'^    cell \("([^"]+)"\)', gate["out"].read_text(), flags=re.MULTILINE) == [
        CELLS["nand2"], CELLS["inv1"]]
