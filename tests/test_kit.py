import subprocess


def make_check_kit(*settings):
    return subprocess.run(["make", "--no-print-directory", "check-kit", *settings], capture_output=True, text=True, timeout=60)


def test_installed_kit_passes():
    assert make_check_kit().returncode == 0


def test_wrong_kit_name_stops_the_build():
    result = make_check_kit("KIT=nokit")
    assert result.returncode != 0
    assert "kit 'nokit' is not supported" in result.stderr


def test_kit_root_without_the_kit_stops_the_build(tmp_path):
    result = make_check_kit(f"PDK_ROOT={tmp_path}")
    assert result.returncode != 0
    assert f"kit ihp-sg13g2 not found under PDK_ROOT={tmp_path}" in result.stderr


def test_build_stops_on_a_missing_kit(tmp_path):
    result = subprocess.run(["make", "--no-print-directory", "all", f"PDK_ROOT={tmp_path}"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "kit ihp-sg13g2 not found" in result.stderr
