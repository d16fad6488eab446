import pytest

from kirlo.params import (CapArrayParams, CascodeMirrorParams, ChopperParams, MirrorParams, MosParams, PairParams, ParamError,
                          RingParams)


def test_lvt_length_limit():
    MosParams("nfet_01v8_lvt", w=1, l=0.35)
    MosParams("pfet_01v8_lvt", w=1, l=0.35)
    with pytest.raises(ParamError, match=r"l = 0\.345 .*0\.35 to 20"):
        MosParams("nfet_01v8_lvt", w=1, l=0.345)
    with pytest.raises(ParamError, match=r"l = 0\.345"):
        MosParams("pfet_01v8_lvt", w=1, l=0.345)


def test_native_length_range():
    MosParams("nfet_03v3_nvt", w=1, l=0.5)
    MosParams("nfet_03v3_nvt", w=1, l=0.9)
    for length in (0.495, 0.905, 1.0):
        with pytest.raises(ParamError, match=r"0\.5 to 0\.9 um for nfet_03v3_nvt"):
            MosParams("nfet_03v3_nvt", w=1, l=length)


def test_width_per_finger():
    MosParams("nfet_01v8_lvt", w=0.84, l=0.5, fingers=2)
    with pytest.raises(ParamError, match=r"w = 0\.83 .*at least 0\.42 um per finger"):
        MosParams("nfet_01v8_lvt", w=0.83, l=0.5, fingers=2)
    with pytest.raises(ParamError, match=r"w = 0\.415"):
        MosParams("nfet_03v3_nvt", w=0.415, l=0.5)


def test_unknown_device():
    with pytest.raises(ParamError, match=r"device = 'nfet_nokit' .*nfet_01v8_lvt"):
        MosParams("nfet_nokit", w=1, l=0.5)


def test_off_grid_length():
    with pytest.raises(ParamError, match=r"l = 0\.502"):
        MosParams("nfet_01v8_lvt", w=1, l=0.502)


def test_fingers_must_be_whole():
    with pytest.raises(ParamError, match=r"fingers = 0"):
        MosParams("nfet_01v8_lvt", w=1, l=0.5, fingers=0)
    with pytest.raises(ParamError, match=r"fingers = 2\.0"):
        MosParams("nfet_01v8_lvt", w=1, l=0.5, fingers=2.0)


def test_ring_kinds():
    for kind in ("ptap", "ntap", "double"):
        RingParams(kind)
    with pytest.raises(ParamError, match=r"ring kind = 'deep' .*ptap, ntap, double"):
        RingParams("deep")


def test_ring_width_and_pitch():
    RingParams("ptap", width=0.29, pitch=0.36)
    with pytest.raises(ParamError, match=r"ring width = 0\.285"):
        RingParams("ptap", width=0.285)
    with pytest.raises(ParamError, match=r"ring contact pitch = 0\.355"):
        RingParams("ptap", pitch=0.355)


def test_common_centroid_fingers():
    PairParams("nfet_01v8_lvt", w=4, l=0.5, fingers=4)
    for fingers in (3, 5, 6, 2):
        with pytest.raises(ParamError, match=rf"fingers = {fingers} .*multiple of 4 for a common-centroid pair"):
            PairParams("nfet_01v8_lvt", w=4, l=0.5, fingers=fingers)
    with pytest.raises(ParamError, match=r"multiple of 4 for an? interdigitated pair"):
        PairParams("nfet_01v8_lvt", w=4, l=0.5, fingers=6, pattern="id")


def test_pair_pattern_and_dummies():
    with pytest.raises(ParamError, match=r"pattern = 'abab'"):
        PairParams("nfet_01v8_lvt", w=4, l=0.5, fingers=4, pattern="abab")
    with pytest.raises(ParamError, match=r"dummies = 0"):
        PairParams("nfet_01v8_lvt", w=4, l=0.5, fingers=4, dummies=0)


def test_pair_width_checked_per_finger():
    with pytest.raises(ParamError, match=r"w = 1\.6 .*at least 0\.42 um per finger"):
        PairParams("nfet_01v8_lvt", w=1.6, l=0.5, fingers=4)


def test_ring_suits_device():
    PairParams("pfet_01v8_lvt", w=4, l=0.5, fingers=4, ring=RingParams("ntap"))
    PairParams("pfet_01v8_lvt", w=4, l=0.5, fingers=4, ring=RingParams("double"))
    with pytest.raises(ParamError, match=r"ring kind = 'ptap' .*ntap or double around pfet_01v8_lvt"):
        PairParams("pfet_01v8_lvt", w=4, l=0.5, fingers=4, ring=RingParams("ptap"))
    with pytest.raises(ParamError, match=r"ring kind = 'ntap' .*ptap or double around nfet_03v3_nvt"):
        PairParams("nfet_03v3_nvt", w=4, l=0.5, fingers=4, ring=RingParams("ntap"))


def test_mirror_ratio():
    MirrorParams("nfet_01v8_lvt", w=2, l=2, fingers=4, ratio=1)
    MirrorParams("nfet_01v8_lvt", w=2, l=2, fingers=4, ratio=16)
    for ratio in (0, 17, 2.0):
        with pytest.raises(ParamError, match=rf"ratio = {ratio} .*an integer 1 to 16"):
            MirrorParams("nfet_01v8_lvt", w=2, l=2, fingers=4, ratio=ratio)


def test_mirror_fingers():
    with pytest.raises(ParamError, match=r"fingers = 3 .*an even number"):
        MirrorParams("nfet_01v8_lvt", w=2, l=2, fingers=3, ratio=4, pattern="id")
    with pytest.raises(ParamError, match=r"fingers = 2 .*multiple of 4 for a common-centroid mirror"):
        MirrorParams("nfet_01v8_lvt", w=1, l=2, fingers=2, ratio=4, pattern="cc")
    MirrorParams("nfet_01v8_lvt", w=1, l=2, fingers=2, ratio=4, pattern="id")


def test_mirror_symmetric_row():
    # one reference unit and three output units: both counts odd, so no row reads the same from both ends
    with pytest.raises(ParamError, match=r"ratio = 3 .*symmetric about its centre"):
        MirrorParams("nfet_01v8_lvt", w=1, l=2, fingers=2, ratio=3, pattern="id")
    MirrorParams("nfet_01v8_lvt", w=2, l=2, fingers=4, ratio=3, pattern="id")


def test_cascode_native_length():
    CascodeMirrorParams("nfet_03v3_nvt", w=2, l=0.9, fingers=4, w_cascode=2, l_cascode=0.5, fingers_cascode=4)
    with pytest.raises(ParamError, match=r"l = 1\.0 .*0\.5 to 0\.9 um for nfet_03v3_nvt"):
        CascodeMirrorParams("nfet_03v3_nvt", w=2, l=1.0, fingers=4, w_cascode=2, l_cascode=0.5, fingers_cascode=4)
    with pytest.raises(ParamError, match=r"cascode: l = 1\.0 .*0\.5 to 0\.9 um"):
        CascodeMirrorParams("nfet_03v3_nvt", w=2, l=0.5, fingers=4, w_cascode=2, l_cascode=1.0, fingers_cascode=4)


def test_cascode_ratio():
    with pytest.raises(ParamError, match=r"ratio = 0"):
        CascodeMirrorParams("nfet_01v8_lvt", w=2, l=2, fingers=4, w_cascode=2, l_cascode=0.5, fingers_cascode=4,
                            ratio=0)


def test_chopper_native_length():
    ChopperParams("nfet_03v3_nvt", w=4, l=0.5, fingers=4)
    with pytest.raises(ParamError, match=r"l = 1\.0 .*0\.5 to 0\.9 um for nfet_03v3_nvt"):
        ChopperParams("nfet_03v3_nvt", w=4, l=1.0, fingers=4)


def test_chopper_finger_count():
    ChopperParams("nfet_01v8_lvt", w=2, l=0.35, fingers=2, pattern="id")
    for fingers in (1, 3, 5):
        with pytest.raises(ParamError, match=rf"fingers = {fingers} .*multiple of 2 per switch"):
            ChopperParams("nfet_01v8_lvt", w=2, l=0.35, fingers=fingers, pattern="id")
    for fingers in (2, 6):
        with pytest.raises(ParamError, match=rf"fingers = {fingers} .*multiple of 4 per switch"):
            ChopperParams("nfet_01v8_lvt", w=2.4, l=0.35, fingers=fingers, pattern="cc")


def test_chopper_device_and_ring():
    ChopperParams("pfet_01v8_lvt", w=4, l=0.35, fingers=4, ring=RingParams("ntap"))
    with pytest.raises(ParamError, match=r"ring kind = 'ptap' .*ntap or double around pfet_01v8_lvt"):
        ChopperParams("pfet_01v8_lvt", w=4, l=0.35, fingers=4, ring=RingParams("ptap"))
    with pytest.raises(ParamError, match=r"device = 'nfet_nokit'"):
        ChopperParams("nfet_nokit", w=4, l=0.35, fingers=4)


def test_cap_unit_size():
    CapArrayParams(unit=1.0)
    with pytest.raises(ParamError, match=r"unit = 0\.995 .*1 to 30 um"):
        CapArrayParams(unit=0.995)
    with pytest.raises(ParamError, match=r"unit = 30\.005"):
        CapArrayParams(unit=30.005)


def test_cap_groups():
    CapArrayParams(groups=(2, 4, 8))
    with pytest.raises(ParamError, match=r"at most one group with an odd count"):
        CapArrayParams(groups=(1, 3, 4))
    with pytest.raises(ParamError, match=r"groups = \(1, 0\)"):
        CapArrayParams(groups=(1, 0))
    with pytest.raises(ParamError, match=r"groups = \[1, 2\]"):
        CapArrayParams(groups=[1, 2])


def test_cap_plane_and_ring():
    CapArrayParams(groups=(1, 2), plane=(True, False))
    with pytest.raises(ParamError, match=r"plane = \(True,\) .*a tuple of 2 booleans"):
        CapArrayParams(groups=(1, 2), plane=(True,))
    with pytest.raises(ParamError, match=r"ring kind = 'ntap' .*ptap or double around capacitors"):
        CapArrayParams(ring=RingParams("ntap"))
