"""Phase-domain model of the bang-bang PLL"""
