#-------------------------------------------------------------------------------
# test_layout_build.py  layout builds that run at the same time (design review, R34)
#-------------------------------------------------------------------------------
# IHP's PCell library writes each preprocessed module to a fixed file name in the
# temporary folder and deletes it after the import. The planted faults' copies are built
# side by side under one TMPDIR, so the Makefile gives each KLayout run a temporary folder
# of its own. This test copies the Makefile and layout/ into six folders and, five times,
# builds the bootstrapped switch in all six at once under one shared TMPDIR, as CI exports
# it; every build must exit 0 and write its GDS, and the shared folder must be left empty.
# On a clone of ee9f60b, whose Makefile runs KLayout in the shared folder, this test failed
# in each of three runs (a make exited 2 in the second or third round); with the change it
# passed in each of nine runs, in about 4 s of wall time and 19 CPU seconds.
import os
import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
COPIES = 6
ROUNDS = 5
TARGET = "build/layout/pumod_bootsw.gds"


def test_concurrent_layout_builds(tmp_path):
    shared_tmp = tmp_path / "tmp"
    shared_tmp.mkdir()
    env = dict(os.environ, TMPDIR=str(shared_tmp))
    trees = []
    for i in range(COPIES):
        tree = tmp_path / f"tree{i}"
        tree.mkdir()
        shutil.copy(ROOT / "Makefile", tree / "Makefile")
        shutil.copytree(ROOT / "layout", tree / "layout")
        trees.append(tree)
    for rnd in range(ROUNDS):
        for tree in trees:
            shutil.rmtree(tree / "build", ignore_errors=True)
        runs = [subprocess.Popen(["make", "-s", TARGET], cwd=tree, env=env,
                                 stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
                for tree in trees]
        outs = [run.communicate(timeout=300)[0] for run in runs]
        for tree, run, out in zip(trees, runs, outs):
            assert run.returncode == 0, f"round {rnd}, {tree.name}: make exited {run.returncode}\n{out}"
            gds = tree / TARGET
            assert gds.is_file() and gds.stat().st_size > 0, f"round {rnd}, {tree.name}: no GDS\n{out}"
        assert list(shared_tmp.iterdir()) == [], f"round {rnd}: left in the shared TMPDIR: {list(shared_tmp.iterdir())}"
