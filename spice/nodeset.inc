* nodeset placeholder
