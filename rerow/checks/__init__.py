"""Our own layout checks, for rules and properties that the signoff decks do not cover."""
