import pytest

from bamco import model, model_records


def test_missing_or_garbled_parameters_fail(tmp_path):
    with pytest.raises(model.ModelError):
        model_records.records(tmp_path / "model.json", tmp_path / "plots")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt",')
    with pytest.raises(model.ModelError):
        model_records.records(garbled, tmp_path / "plots")
    partial = tmp_path / "partial.json"
    partial.write_text('{"corner": "tt", "cap": "typ"}\n')
    with pytest.raises(model.ModelError):
        model_records.records(partial, tmp_path / "plots")
