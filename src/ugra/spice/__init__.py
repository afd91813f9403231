"""ngspice sessions, decks and external tools"""
