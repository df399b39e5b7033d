"""Loop equations of the injection-locked ring, and the model's fit."""
