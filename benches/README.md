ngspice decks and their post scripts, one per bench of the specification.
