// Kit technology data
