"""Design studies run outside CI"""
