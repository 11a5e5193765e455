"""Sections of a document written by a script"""


class SectionError(Exception):
    pass


def markers(script):
    return (f"<!-- Begin of the section written by {script}. Edit the script, not this section. -->",
            f"<!-- End of the section written by {script}. -->")


def inserted(document, script, text):
    """The document with the text between the two markers of the script replaced."""
    begin, end = markers(script)
    if document.count(begin) != 1 or document.count(end) != 1 or document.index(begin) > document.index(end):
        raise SectionError(f"the document has no single pair of markers for the section of {script}")
    head, rest = document.split(begin)
    return head + begin + "\n\n" + text.strip("\n") + "\n\n" + end + rest.split(end)[1]
