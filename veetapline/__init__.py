"""Design scripts of the veetapline RF canceller: netlisting, error budget, measurement and code fitting."""
