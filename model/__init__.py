"""Real-number model of habfcg and the fit of its parameters."""
