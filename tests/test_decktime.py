"""Deck time tests"""

from axmis import decktime, study


def test_library_deck_is_slower_with_the_same_draw(tmp_path, study_copy):
    # Cut the study to one device, so the test costs one deck of each way
    path = study_copy(tmp_path, [("nfet", 0.42, 0.15)])
    result = decktime.measure(study.load(path), tmp_path / "build", samples=1)
    print(decktime.markdown(result))

    assert result["devices"] == 1
    assert result["sample_seconds"][0] > 0
    assert result["library_seconds"][0] > result["sample_seconds"][0]
    assert result["idsat_difference"] <= 1e-9
